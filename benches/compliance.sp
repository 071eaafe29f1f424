* compliance: 1 mA into a 2.2 kOhm resistive electrode, run at vdd = 3.0 V
* The electrode's capacitor is shorted by 1 mOhm: a 1 F capacitor stalled
* the time step.
.param rhi=1 iset=10u rser=2.2k cel=100n rcel=1m
.include benches/channel.inc
.end
