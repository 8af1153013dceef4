* demo
