* loop_hi: phase margin of the current loop, high range (R2 = 200 Ohm)
.param rhi=1
.include benches/loop.inc
.end
