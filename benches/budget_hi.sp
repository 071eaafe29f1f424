* budget_hi: the high range's error split into the budget's terms, each
* measured on its own block at the corner's operating point (range hi,
* ISET 10 uA, 1 mA):
*  mirror_err_pct   input_mirror alone: copy into 200 mV (R1's top at full
*                   scale) against ISET
*  ratio_err_pct    res_array alone: (R1/R2hi)/100 - 1, R1 at 10 uA and R2hi
*                   at 1 mA from bench sources
*  offset_err_pct   the closed current loop in the held state after an
*                   auto-zero operating point (as loop_hi): (vset - sense)/vset
*  gain_err_pct     100/T0, T0 the current loop's gain at 10 Hz
*  sum_pct          the sum of the four, to set beside channel_hi.err_pct
.include cells/input_mirror.sp
.include cells/res_array.sp
.include cells/loop_amp.sp
.include cells/out_driver.sp
.include cells/bias_gen.sp
VDD vdd 0 {vdd}
IB vdd ibias 10u
RBSH vdd ibias 100Meg
Xb vdd 0 ibias pb pbc nb nbc bias_gen
* --- mirror alone, its copy into a 200 mV bench source
ISM isetm 0 10u
RSSM isetm 0 1G
XmirM vdd isetm imirm pbc input_mirror
VIM imirm 0 0.2
* --- resistor array alone
XresR r1r r2hir r2lor 0 res_array
IR1 0 r1r 10u
IR2 0 r2hir 1m
* --- the current loop (as loop_hi), 1 kOhm load
IS iset 0 10u
RSSH iset 0 1G
Xmir vdd iset vset pbc input_mirror
Xres vset r2hi r2lo 0 res_array
Xgm vdd 0 vset sense amp g2a g2b vref azi azib pb pbc nb nbc loop_amp_gm
Xh vdd 0 amp vref g2a g2b azs azsb loop_amp_hold
VINJ ampd amp DC 0 AC 1
Xd vdd 0 ampd sink r2hi r2lo sense drv drvb rng rngb out_driver
RL vdd sink 1k
VTA ta 0 0.9
VTB tb 0 0.9
RTA ta g2a 10Meg
RTB tb g2b 10Meg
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
setplot const
let vh = @vdd[dc]
op
let ga = v(g2a)
let gb = v(g2b)
set ga = "$&ga"
set gb = "$&gb"
alter vta dc = $ga
alter vtb dc = $gb
alter vazs dc = 0
alter vazsb dc = const.vh
alter vazi dc = 0
alter vazib dc = const.vh
alter vdrv dc = const.vh
alter vdrvb dc = 0
op
let mirror_err_pct = 100*(i(vim)/10u - 1)
let ratio_err_pct = 100*((v(r1r)/10u)/(v(r2hir)/1m)/100 - 1)
let offset_err_pct = 100*(v(vset) - v(sense))/v(vset)
set e1 = "$&mirror_err_pct"
set e2 = "$&ratio_err_pct"
set e3 = "$&offset_err_pct"
ac lin 1 10 10
let t0 = mag(-v(amp)/v(ampd))
let gain_err_pct = 100/t0
let mirror_err_pct = $e1
let ratio_err_pct = $e2
let offset_err_pct = $e3
let sum_pct = mirror_err_pct + ratio_err_pct + offset_err_pct + gain_err_pct
print mirror_err_pct ratio_err_pct offset_err_pct gain_err_pct sum_pct
.endc
.end
