* out_driver: the current-setting follower and its Kelvin-switched sense.
*   series TG amp -> gate, closed by drv; gate park to vss while drv = 0
*   (the amplifier output stays free to run the nulling loop);
*   hv NMOS driver; per range a force switch (driver source -> R2) and a sense
*   switch (R2 top -> sense): the loop regulates R2's own terminal, so the
*   force switch's drop is inside the loop and costs only headroom.
.subckt out_driver vdd vss amp sink r2hi r2lo sense drv drvb rng rngb
* series switch: TG, the gate runs 0.6-2.7 V; Ron ~3 kOhm against ~0.3 pF
* of gate, a pole near 150 MHz
XSGN amp drv gate vss sg13_hv_nmos w=2u l=0.45u
XSGP amp drvb gate vdd sg13_hv_pmos w=4u l=0.4u
* gate park: pulls the gate below threshold within ~50 ns
XSPK gate drvb vss vss sg13_hv_nmos w=1u l=0.45u
* driver: W/L 133 keeps 1 mA at Vds 0.3 V (triode) with the gate at
* vdd - 0.3 V at ss_cold (compliance), and saturates at 10 uA-1 mA otherwise
XMD sink gate src vss sg13_hv_nmos w=60u l=0.45u ng=6
* force switches: hi carries 1 mA, Ron ~30 Ohm at Vgs 2.8 V (< 50 mV);
* lo carries <= 100 uA
XSFH src rng r2hi vss sg13_hv_nmos w=100u l=0.45u ng=10
XSFL src rngb r2lo vss sg13_hv_nmos w=10u l=0.45u ng=2
* sense switches: no DC current (amplifier gate), small
XSSH r2hi rng sense vss sg13_hv_nmos w=2u l=0.45u
XSSL r2lo rngb sense vss sg13_hv_nmos w=2u l=0.45u
* estimated wire loads: gate 30 fF, src 40 fF, sink (to the bridge) 100 fF,
* sense 30 fF
C_gate gate vss 30f
C_src src vss 40f
C_sink sink vss 100f
C_sense sense vss 30f
.ends out_driver
