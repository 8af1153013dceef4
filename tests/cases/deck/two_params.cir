* deck test: two parameters and the corner line
.include corner.spice
.param width = 2u
.param stop = 10n
r1 a 0 1k
.end
