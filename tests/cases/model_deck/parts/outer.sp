* outer: includes its neighbour by a path relative to itself
.include inner.sp
.subckt amp in out
R1 in out 1k
.ends amp
