* compliance: 1 mA into a 2.2 kOhm resistive electrode (2.2 V across it),
* high range; the row runs it at vdd = 3.0 V. The electrode's capacitor is
* 1 F here: a short over the pulse.
.param rhi=1 iset=10u rser=2.2k cel=1
.include benches/channel.inc
.end
