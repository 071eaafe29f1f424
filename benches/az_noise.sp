* az_noise: estimate of the noise sampled onto Ch when azs opens (DR-9).
* ngspice's devices are silent in transient and it has no periodic noise
* analysis, so this is an estimate from .noise, and is labelled so:
* 1. auto-zero state (azi = azs = 1, drv = 0, range hi, ISET 10 uA): .noise
*    of the held difference v(g2a) - v(g2b) integrated from 1 Hz to 1 GHz;
*    with the nulling loop closed, this is the rms of what the hold samples.
* 2. held phase state (azi = azs = 0, drv = 1, current loop closed): the
*    input-referred weight of the held difference, k = Gm2/Gm1, from two
*    operating points with g2a's tie moved by 1 mV.
* vn_held_uv: rms held difference; k_g2: its weight at the input;
* vn_in_uv = k_g2 * vn_held_uv, the sampled input noise (estimate).
.include cells/input_mirror.sp
.include cells/res_array.sp
.include cells/loop_amp.sp
.include cells/out_driver.sp
.include cells/bias_gen.sp
VDD vdd 0 {vdd}
IB vdd ibias 10u
RBSH vdd ibias 100Meg
IS iset 0 DC 10u AC 1
RSSH iset 0 1G
Xb vdd 0 ibias pb pbc nb nbc bias_gen
Xmir vdd iset vset pbc input_mirror
Xres vset r2hi r2lo 0 res_array
Xgm vdd 0 vset sense amp g2a g2b vref azi azib pb pbc nb nbc loop_amp_gm
Xh vdd 0 amp vref g2a g2b azs azsb loop_amp_hold
Xd vdd 0 amp sink r2hi r2lo sense drv drvb rng rngb out_driver
RL vdd sink 1k
* ties of the held nodes, 1 GOhm: quiet against the hold switch in
* auto-zero, and set the held voltages in the held state
VTA ta 0 0.9
VTB tb 0 0.9
RTA ta g2a 1G
RTB tb g2b 1G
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
noise v(g2a,g2b) is dec 20 1 1G
setplot noise2
let vn_held_uv = 1e6*onoise_total
set vnh = "$&vn_held_uv"
alter vta dc = $ga
alter vtb dc = $gb
alter vazs dc = 0
alter vazsb dc = const.vh
alter vazi dc = 0
alter vazib dc = const.vh
alter vdrv dc = const.vh
alter vdrvb dc = 0
op
let d0 = v(vset) - v(sense)
set d0 = "$&d0"
alter vta dc = $ga + 1m
op
let k_g2 = abs(v(vset) - v(sense) - $d0)/1m
let vn_held_uv = $vnh
let vn_in_uv = k_g2*vn_held_uv
print vn_held_uv k_g2 vn_in_uv
.endc
.end
