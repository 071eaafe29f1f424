* channel_lo: one biphasic pulse of the whole channel, low range, ISET 1 uA
.param rhi=0 iset=1u rser=1k cel=100n rcel=1T
.include benches/channel.inc
.end
