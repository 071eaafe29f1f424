* channel_hi: one 1 mA biphasic pulse of the whole channel, high range
.param rhi=1 iset=10u rser=1k cel=100n rcel=1T
.include benches/channel.inc
.end
