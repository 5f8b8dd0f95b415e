* part
r1 a 0 1k
.end
