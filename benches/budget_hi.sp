* budget_hi: the high range's error split into its budget terms, each on its own block
.param rhi=1 az=1 rtie=10Meg
.include benches/loop_parts.inc
VINJ ampd amp DC 0 AC 1
VWH outh amp 0
* --- mirror alone, its copy into a 200 mV bench source
ISM isetm 0 10u
RSSM isetm 0 1G
XmirM vdd isetm imirm pbc input_mirror
VIM imirm 0 0.2
* --- resistor array alone
XresR r1r r2hir r2lor 0 res_array
IR1 0 r1r 10u
IR2 0 r2hir 1m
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
