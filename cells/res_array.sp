* res_array: R1, R2hi and R2lo from 24 equal rppd units of 2 kOhm
.subckt res_array r1 r2hi r2lo rgnd
* --- R1, 10 in series: 20 kOhm. A unit of 122 um2 has 0.14 % sigma, so
* R1/R2hi spreads 0.06 % and R1/R2lo 0.08 %
XR1a r1 ra1 rgnd rppd w=4u l=30.55u
XR1b ra1 ra2 rgnd rppd w=4u l=30.55u
XR1c ra2 ra3 rgnd rppd w=4u l=30.55u
XR1d ra3 ra4 rgnd rppd w=4u l=30.55u
XR1e ra4 ra5 rgnd rppd w=4u l=30.55u
XR1f ra5 ra6 rgnd rppd w=4u l=30.55u
XR1g ra6 ra7 rgnd rppd w=4u l=30.55u
XR1h ra7 ra8 rgnd rppd w=4u l=30.55u
XR1i ra8 ra9 rgnd rppd w=4u l=30.55u
XR1j ra9 rgnd rgnd rppd w=4u l=30.55u
* --- R2hi, 10 in parallel: 200 Ohm, 100 uA a unit at 1 mA
XR2a r2hi rgnd rgnd rppd w=4u l=30.55u
XR2b r2hi rgnd rgnd rppd w=4u l=30.55u
XR2c r2hi rgnd rgnd rppd w=4u l=30.55u
XR2d r2hi rgnd rgnd rppd w=4u l=30.55u
XR2e r2hi rgnd rgnd rppd w=4u l=30.55u
XR2f r2hi rgnd rgnd rppd w=4u l=30.55u
XR2g r2hi rgnd rgnd rppd w=4u l=30.55u
XR2h r2hi rgnd rgnd rppd w=4u l=30.55u
XR2i r2hi rgnd rgnd rppd w=4u l=30.55u
XR2j r2hi rgnd rgnd rppd w=4u l=30.55u
* --- R2lo, 2 x 2 series-parallel: 2 kOhm
XR3a r2lo rb1 rgnd rppd w=4u l=30.55u
XR3b rb1 rgnd rgnd rppd w=4u l=30.55u
XR3c r2lo rb2 rgnd rppd w=4u l=30.55u
XR3d rb2 rgnd rgnd rppd w=4u l=30.55u
.ends res_array
