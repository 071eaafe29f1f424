* inner
.subckt kept in out
R1 in out 2k
.ends kept
