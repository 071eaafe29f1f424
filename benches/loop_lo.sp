* loop_lo: phase margin of the current loop, low range (R2 = 2 kOhm)
.param rhi=0
.include benches/loop.inc
.end
