* model_blocks: the channel model's block figures at the corner's operating point
* Each figure is taken on its own block, the core's children placed one by one
* as in the loop benches, so that Ch's nodes can be reached:
*  mirror_1u mirror_10u        input_mirror alone, copy into R1's nominal 20 kOhm
*                              (20 mV and 200 mV at ISET 1 and 10 uA) against ISET
*  r1_ohm r2hi_ohm r2lo_ohm    res_array alone, each at its full-scale current
*  vos_dc_v                    sense - vset in the held state after an auto-zero
*                              operating point (range hi, ISET 10 uA, 1 kOhm)
*  leak_a_a leak_b_a           current into g2a and g2b in the held state, read on
*                              their 10 MOhm ties
*  cap_a_f cap_b_f             capacitance at g2a and g2b, from 1 uA at 1 MHz
*  k_a k_b                     d(sense - vset)/d(g2a) and /d(g2b), held state
*  loop_gain                   the current loop's gain at 10 Hz
*  headroom_hi_v headroom_lo_v the least voltage across the channel (VDD less the
*                              load's) that keeps full scale within 1 %
*  vos_raw_v                   sense - vset with both held nodes at Gm2's reference
.param rhi=1 az=1 rtie=10Meg
.include benches/loop_parts.inc
VINJ ampd amp DC 0 AC 1
VWH outh amp 0
ICA 0 g2a DC 0 AC 0
ICB 0 g2b DC 0 AC 0

* --- mirror alone, its copy into R1's nominal value, VIM reading it
ISM isetm 0 10u
RSSM isetm 0 1G
XmirM vdd isetm imirm pbc input_mirror
RIM imirm imv 20k
VIM imv 0 0

* --- resistor array alone, each resistor at its full-scale current
XresR r1r r2hir r2lor 0 res_array
IR1 0 r1r 10u
IR2 0 r2hir 1m
IR3 0 r2lor 100u

.control
set num_threads=1
setplot const
let vh = @vdd[dc]
let rt = @rta[resistance]

* mirror, resistors and the auto-zero state
op
let mirror_10u = i(vim)/10u
let r1_ohm = v(r1r)/10u
let r2hi_ohm = v(r2hir)/1m
let r2lo_ohm = v(r2lor)/100u
let ga = v(g2a)
let gb = v(g2b)
set ga = "$&ga"
set gb = "$&gb"
set m10 = "$&mirror_10u"
set r1 = "$&r1_ohm"
set r2h = "$&r2hi_ohm"
set r2l = "$&r2lo_ohm"
* At 1 uA the mirror is read at the end of a sweep down from 10 uA, each point
* solved from the last: an operating point solved afresh there fell back to a
* transient at ss_cold and read the copy 6 % low.
dc ism 10u 1u -1u
meas dc mirror_1u_a find i(vim) at=1u
let mirror_1u = mirror_1u_a/1u
set m1 = "$&mirror_1u"

* held state, loop closed through the driver
alter vta dc = $ga
alter vtb dc = $gb
alter vazs dc = 0
alter vazsb dc = const.vh
alter vazi dc = 0
alter vazib dc = const.vh
alter vdrv dc = const.vh
alter vdrvb dc = 0
op
let vos_dc_v = v(sense) - v(vset)
let leak_a_a = (v(g2a) - $ga)/const.rt
let leak_b_a = (v(g2b) - $gb)/const.rt
set vdc = "$&vos_dc_v"
set la = "$&leak_a_a"
set lb = "$&leak_b_a"

* held nodes' weights at the input
alter vta dc = $ga + 1m
op
let k_a = (v(sense) - v(vset) - $vdc)/1m
set ka = "$&k_a"
alter vta dc = $ga
alter vtb dc = $gb + 1m
op
let k_b = (v(sense) - v(vset) - $vdc)/1m
set kb = "$&k_b"
alter vtb dc = $gb

* loop gain at 10 Hz
ac lin 1 10 10
let loop_gain = mag(-v(amp)/v(ampd))
set t0 = "$&loop_gain"

* held nodes' capacitance from their admittance to 1 uA at 1 MHz, the injection's AC off
alter vinj acmag = 0
alter ica acmag = 1u
ac lin 1 1Meg 1Meg
let cap_a_f = imag(1u/v(g2a))/(2*pi*1Meg)
set ca = "$&cap_a_f"
alter ica acmag = 0
alter icb acmag = 1u
ac lin 1 1Meg 1Meg
let cap_b_f = imag(1u/v(g2b))/(2*pi*1Meg)
set cb = "$&cap_b_f"
alter icb acmag = 0

* headroom: the load grows until the current falls 1 % below its value at 1 kOhm
dc rl 1000 5000 10
let ith = 0.99*i(vil)[0]
set ith = "$&ith"
meas dc rknee_hi when i(vil)=$ith fall=1
let headroom = const.vh - $ith*rknee_hi
set hh = "$&headroom"
alter vrng dc = 0
alter vrngb dc = const.vh
dc rl 1000 50000 100
let ith = 0.99*i(vil)[0]
set ith = "$&ith"
meas dc rknee_lo when i(vil)=$ith fall=1
let headroom = const.vh - $ith*rknee_lo
set hl = "$&headroom"
alter vrng dc = const.vh
alter vrngb dc = 0

* raw offset: both held nodes at Gm2's reference
op
let vr = v(vref)
set vr = "$&vr"
alter vta dc = $vr
alter vtb dc = $vr
op
let vos_raw_v = v(sense) - v(vset)
set vraw = "$&vos_raw_v"

setplot const
let mirror_1u = $m1
let mirror_10u = $m10
let r1_ohm = $r1
let r2hi_ohm = $r2h
let r2lo_ohm = $r2l
let vos_dc_v = $vdc
let leak_a_a = $la
let leak_b_a = $lb
let cap_a_f = $ca
let cap_b_f = $cb
let k_a = $ka
let k_b = $kb
let loop_gain = $t0
let headroom_hi_v = $hh
let headroom_lo_v = $hl
let vos_raw_v = $vraw
print mirror_1u mirror_10u r1_ohm r2hi_ohm r2lo_ohm vos_dc_v leak_a_a leak_b_a cap_a_f cap_b_f k_a k_b loop_gain headroom_hi_v headroom_lo_v vos_raw_v
.endc
.end
