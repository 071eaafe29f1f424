* compliance: 1 mA into a 2.2 kOhm resistive electrode (2.2 V across it),
* high range; the row runs it at vdd = 3.0 V. The electrode's capacitor is
* shorted by 1 mOhm here, so the load is 2.2 kOhm (in parallel with 1 MOhm).
.param rhi=1 iset=10u rser=2.2k cel=100n rcel=1m
.include benches/channel.inc
.end
