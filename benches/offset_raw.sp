* offset_raw: input offset of the loop amplifier with auto-zero never run,
* for the datasheet (no row). The current loop as in offset (range hi,
* ISET 10 uA, 1 kOhm load) in the phase state (azi = azs = 0, drv = 1);
* with no auto-zero Ch holds no correction: both held nodes are tied to
* Gm2's reference through 10 MOhm, so Gm2 is balanced and only Gm1's and
* Gm2's own offsets remain. vos_raw_uv = v(vset) - v(sense), signed, in uV.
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
Xh vdd 0 amp vref g2a g2b azs azsb loop_amp_hold
Xd vdd 0 amp sink r2hi r2lo sense drv drvb rng rngb out_driver
RL vdd sink 1k
RTA vref g2a 10Meg
RTB vref g2b 10Meg
* phase state, controls at the level shifters' output levels behind 1 kOhm
VAZS azs_s 0 0
VAZSB azsb_s 0 {vdd}
VAZI azi_s 0 0
VAZIB azib_s 0 {vdd}
VDRV drv_s 0 {vdd}
VDRVB drvb_s 0 0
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
let vos_raw_uv = 1e6*(v(vset) - v(sense))
print vos_raw_uv
.endc
.end
