* loop_az: loop gain of the auto-zero nulling loop, in the auto-zero state
* (azi = azs = 1: Gm1's inputs shorted at vset; drv = 0: gate parked, the
* amplifier output free and loaded by the open series switch). The loop
* out -> hold switch -> g2a -> Gm2 -> folding node -> second stage -> out is
* opened at out, between loop_amp's two parts: VINJ sits between the second
* stage's output (amp, low impedance) and the hold switch (outh, a switch
* into Ch: high impedance at the loop's frequencies); T = -v(amp)/v(outh).
* Range hi, ISET 10 uA; a 1 kOhm resistive load keeps the driver's drain up.
.include cells/input_mirror.sp
.include cells/res_array.sp
.include cells/loop_amp.sp
.include cells/out_driver.sp
.include cells/bias_gen.sp
VDD vdd 0 {vdd}
IB vdd ibias 10u
RBSH vdd ibias 100Meg
IS iset 0 10u
RSSH iset 0 1G
Xb vdd 0 ibias pb pbc nb nbc bias_gen
Xmir vdd iset vset pbc input_mirror
Xres vset r2hi r2lo 0 res_array
Xgm vdd 0 vset sense amp g2a g2b vref azi azib pb pbc nb nbc loop_amp_gm
VINJ outh amp DC 0 AC 1
Xh vdd 0 outh vref g2a g2b azs azsb loop_amp_hold
Xd vdd 0 amp sink r2hi r2lo sense drv drvb rng rngb out_driver
RL vdd sink 1k
* auto-zero state, controls at the level shifters' output levels behind 1 kOhm
VAZS azs_s 0 {vdd}
VAZSB azsb_s 0 0
VAZI azi_s 0 {vdd}
VAZIB azib_s 0 0
VDRV drv_s 0 0
VDRVB drvb_s 0 {vdd}
VRNG rng_s 0 {vdd}
VRNGB rngb_s 0 0
RAZS azs_s azs 1k
RAZSB azsb_s azsb 1k
RAZI azi_s azi 1k
RAZIB azib_s azib 1k
RDRV drv_s drv 1k
RDRVB drvb_s drvb 1k
RRNG rng_s rng 1k
RRNGB rngb_s rngb 1k
.control
set num_threads=1
op
let vout_az = v(amp)
let vcorr_mv = 1000*(v(g2a) - v(g2b))
print vout_az vcorr_mv
ac dec 40 10 1G
let tl = -v(amp)/v(outh)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac t0_db find tdb at=10
meas ac ugf_hz when tdb=0 fall=1
meas ac phu find tph at=ugf_hz
let pm_deg = 180 + phu
print pm_deg
.endc
.end
