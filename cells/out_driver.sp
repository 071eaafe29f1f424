* out_driver: current-setting follower with gate switch, park and Kelvin sense
.subckt out_driver vdd vss amp sink r2hi r2lo sense drv drvb rng rngb
* --- series switch from the amplifier, closed by drv
* TG, the gate runs 0.6-2.7 V: Ron about 3 kOhm against about 0.6 pF of gate,
* a pole near 90 MHz
XSGN amp drv gate vss sg13_hv_nmos w=2u l=0.45u
XSGP amp drvb gate vdd sg13_hv_pmos w=4u l=0.4u
* gate park while drv = 0, leaving the amplifier free for the nulling loop
XSPK gate drvb vss vss sg13_hv_nmos w=1u l=0.45u
* driver: W 120u keeps it near saturation at the compliance point (Vds
* 0.38 V at ss, 85 C), where triode would cut the loop gain
XMD sink gate src vss sg13_hv_nmos w=120u l=0.45u ng=12
* --- Kelvin switches per range
* The loop regulates R2's own terminal through the sense switch, so the force
* switch's drop costs only headroom. Force hi carries 1 mA, Ron about 30 Ohm
* at Vgs 2.8 V (under 50 mV); force lo carries at most 100 uA.
XSFH src rng r2hi vss sg13_hv_nmos w=100u l=0.45u ng=10
XSFL src rngb r2lo vss sg13_hv_nmos w=10u l=0.45u ng=2
* sense switches: no DC current (amplifier gate), small
XSSH r2hi rng sense vss sg13_hv_nmos w=2u l=0.45u
XSSL r2lo rngb sense vss sg13_hv_nmos w=2u l=0.45u
.ends out_driver
