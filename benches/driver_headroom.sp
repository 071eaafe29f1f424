* driver_headroom: lowest sink voltage at which out_driver still passes 1 mA into R2hi
* The gate follows amp at VDD - 0.3 V, the most that the loop amplifier gives,
* on the high range. The sense switch feeds the amplifier's gate in the core,
* so sense carries no current here either.
Xd vdd 0 amp sink r2hi r2lo sense vdd 0 vdd 0 out_driver

* R2hi and R2lo as res_array makes them
XR2a r2hi 0 0 rppd w=4u l=30.55u
XR2b r2hi 0 0 rppd w=4u l=30.55u
XR2c r2hi 0 0 rppd w=4u l=30.55u
XR2d r2hi 0 0 rppd w=4u l=30.55u
XR2e r2hi 0 0 rppd w=4u l=30.55u
XR2f r2hi 0 0 rppd w=4u l=30.55u
XR2g r2hi 0 0 rppd w=4u l=30.55u
XR2h r2hi 0 0 rppd w=4u l=30.55u
XR2i r2hi 0 0 rppd w=4u l=30.55u
XR2j r2hi 0 0 rppd w=4u l=30.55u
XR3a r2lo rb1 0 rppd w=4u l=30.55u
XR3b rb1 0 0 rppd w=4u l=30.55u
XR3c r2lo rb2 0 rppd w=4u l=30.55u
XR3d rb2 0 0 rppd w=4u l=30.55u
RSENSE sense 0 1G

VDD vdd 0 {vdd}
VAMP amp 0 {vdd - 0.3}
* the sink current flows through VMETER into the driver's drain
VSINK drive 0 {vdd}
VMETER drive sink 0

.dc VSINK {vdd} 0 -1m
.meas dc vsink_min when i(vmeter)=1m fall=last
.end
