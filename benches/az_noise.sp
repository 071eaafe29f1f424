* az_noise: noise sampled onto Ch when azs opens, an estimate from .noise
* ngspice's devices are silent in transient and it has no periodic noise
* analysis. The held difference's noise is taken in the auto-zero state and
* weighted by Gm2/Gm1 (k_g2) from two held-state operating points.
* The 10 MOhm ties are quiet against the hold switch and set the held
* voltages; 1 GOhm left an operating point at ss_cold to a transient one.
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
