* prescaler
