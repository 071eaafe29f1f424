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
* vn_in_uv = k_g2 * vn_held_uv, the sampled input noise (estimate);
* held_shift_mv: how far the held nodes sit from their auto-zero values.
* ties of the held nodes, 10 MOhm: quiet against the hold switch in
* auto-zero (0.4 nV/rtHz through its kOhms), and they set the held voltages
* in the held state (with 1 GOhm, 2 ms against Ch, an operating point at
* ss_cold fell back to a transient one that left them unsettled; held_shift_mv
* now shows where they sit). VWH's AC value
* only names .noise's input; the output noise does not depend on it.
.param rhi=1 az=1 rtie=10Meg
.include benches/loop_parts.inc
VWH outh amp DC 0 AC 1
VWD ampd amp 0
.control
set num_threads=1
setplot const
let vh = @vdd[dc]
op
let ga = v(g2a)
let gb = v(g2b)
set ga = "$&ga"
set gb = "$&gb"
noise v(g2a,g2b) vwh dec 20 1 1G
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
let held_shift_mv = 1000*max(abs(v(g2a) - $ga), abs(v(g2b) - $gb))
set hs = "$&held_shift_mv"
let d0 = v(vset) - v(sense)
set d0 = "$&d0"
alter vta dc = $ga + 1m
op
let k_g2 = abs(v(vset) - v(sense) - $d0)/1m
let vn_held_uv = $vnh
let vn_in_uv = k_g2*vn_held_uv
let held_shift_mv = $hs
print vn_held_uv k_g2 vn_in_uv held_shift_mv
.endc
.end
