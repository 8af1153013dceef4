* deck test: no corner line
.param width = 2u
.end
