* powerup: the channel's state while the logic supply is off or late
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/core.sp
.include cells/out_driver.sp
.include cells/bias_gen.sp
.include cells/levelshift.sp
.include cells/hbridge.sp
.option method=gear reltol=1e-4
* KLU is faster than SPARSE on this matrix; nothing here runs .noise
.option klu

* The channel as in cells/channel.sp, with a probe VIS between the driver's
* drain and the bridge. RUP pulls the sink to vdd, so the driver sees its
* full drain voltage whatever the bottoms do: a driver that conducts draws
* the 3-3.6 uA of RUP, above the 1 uA that the row allows.
.subckt chan_probe vdd vddl vss ibias iset e1 e2 azs azi drv p1 p2 n1 n2 rng
Xb vdd vss ibias pb pbc nb nbc bias_gen
Xc vdd vss iset sense amp r2hi r2lo azs_h azsb_h azi_h azib_h pb pbc nb nbc core
Xd vdd vss amp dsink r2hi r2lo sense drv_h drvb_h rng_h rngb_h out_driver
VIS sink dsink 0
RUP vdd sink 1Meg
XLp1 vdd vddl vss p1 p1_h p1b_h levelshift
XLp2 vdd vddl vss p2 p2_h p2b_h levelshift
XLn1 vdd vddl vss n1 n1_h n1b_h levelshift
XLn2 vdd vddl vss n2 n2_h n2b_h levelshift
Xbr vdd vss e1 e2 sink p1_h p2_h n1b_h n2b_h hbridge
XLazs vdd vddl vss azs azs_h azsb_h levelshift
XLazi vdd vddl vss azi azi_h azib_h levelshift
XLdrv vdd vddl vss drv drv_h drvb_h levelshift
XLrng vdd vddl vss rng rng_h rngb_h levelshift
.ends chan_probe

* --- supplies: VDD ramps over 0-20 us, taken as up from 21 us
VDD vdd 0 PWL(0 0 20u {vdd})
IB vdd ibias PWL(0 0 20u 10u)
RBSH vdd ibias 100Meg
IS iset 0 PWL(0 0 20u 10u)
RSSH iset 0 1G
IB2 vdd ibias2 PWL(0 0 20u 10u)
RBSH2 vdd ibias2 100Meg
IS2 iset2 0 PWL(0 0 20u 10u)
RSSH2 iset2 0 1G

* --- part A: vddl held at 0 V, the sequencer's buffers unpowered
VDDLA vddla 0 0
XAazs azs 0 vddla 0 sg13g2_buf_1
XAazi azi 0 vddla 0 sg13g2_buf_1
XAdrv drv 0 vddla 0 sg13g2_buf_1
XArng rng 0 vddla 0 sg13g2_buf_1
XAp1 p1 0 vddla 0 sg13g2_buf_1
XAp2 p2 0 vddla 0 sg13g2_buf_1
XAn1 n1 0 vddla 0 sg13g2_buf_1
XAn2 n2 0 vddla 0 sg13g2_buf_1
XOFF vdd vddla 0 ibias iset e1 e2 azs azi drv p1 p2 n1 n2 rng chan_probe
VIE e1 ea 0
RE ea eb 1k
CE eb e2 100n
RSH ea e2 1Meg

* --- part B: vddl ramps over 70-80 us, 50 us after VDD, buffer inputs low
VDDLB vddlb 0 PWL(0 0 70u 0 80u {vddl})
XBazs bazs 0 vddlb 0 sg13g2_buf_1
XBazi bazi 0 vddlb 0 sg13g2_buf_1
XBdrv bdrv 0 vddlb 0 sg13g2_buf_1
XBrng brng 0 vddlb 0 sg13g2_buf_1
XBp1 q1 0 vddlb 0 sg13g2_buf_1
XBp2 q2 0 vddlb 0 sg13g2_buf_1
XBn1 m1 0 vddlb 0 sg13g2_buf_1
XBn2 m2 0 vddlb 0 sg13g2_buf_1
XLATE vdd vddlb 0 ibias2 iset2 f1 f2 bazs bazi bdrv q1 q2 m1 m2 brng chan_probe
VIF f1 fa 0
RF fa fb 1k
CF fb f2 100n
RSHF fa f2 1Meg

* both electrodes start charged to 1 V, e1 side positive
.ic v(eb)=1 v(e2)=0 v(fb)=1 v(f2)=0
.save v(xoff.xbr.gp1) v(xoff.xbr.gp2) v(xoff.xbr.gn1) v(xoff.xbr.gn2) v(xlate.xbr.gp1)
+ v(xlate.xbr.gp2) v(xlate.xbr.gn1) v(xlate.xbr.gn2) v(xoff.xd.gate) v(xlate.xd.gate)
+ v(xoff.amp) v(xlate.amp) i(vie) i(v.xoff.vis) i(v.xlate.vis) i(vdd)
.control
set num_threads=1
tran 1n 100u 0 100n

* gates of the bridge: tops low (on), bottoms low (off)
let spa = (v(xoff.xbr.gp1) + v(xoff.xbr.gp2) + abs(v(xoff.xbr.gp1) - v(xoff.xbr.gp2)))/2
let sna = (v(xoff.xbr.gn1) + v(xoff.xbr.gn2) + abs(v(xoff.xbr.gn1) - v(xoff.xbr.gn2)))/2
let spb = (v(xlate.xbr.gp1) + v(xlate.xbr.gp2) + abs(v(xlate.xbr.gp1) - v(xlate.xbr.gp2)))/2
let snb = (v(xlate.xbr.gn1) + v(xlate.xbr.gn2) + abs(v(xlate.xbr.gn1) - v(xlate.xbr.gn2)))/2
meas tran sp_gate_max_v max spa from=50u to=100u
meas tran sn_gate_max_v max sna from=50u to=100u
meas tran sn_gate_ramp_v max sna from=0 to=20u
meas tran late_sn_gate_max_v max snb from=21u to=100u
meas tran late_sp_gate_max_v max spb from=21u to=100u

* driver: gate parked, no drain current
meas tran drv_gate_max_v max v(xoff.xd.gate) from=21u to=100u
meas tran late_drv_gate_max_v max v(xlate.xd.gate) from=21u to=100u
meas tran amp_max_v max v(xoff.amp) from=21u to=100u
let isk = abs(i(v.xoff.vis))
let iskb = abs(i(v.xlate.vis))
meas tran isink_max max isk from=21u to=100u
meas tran late_isink_max max iskb from=21u to=100u

* electrode discharge through the tops, and the supply
let ie = abs(i(vie))
let idd = abs(i(vdd))
meas tran ie_max max ie from=21u to=100u
meas tran idd_max max idd from=21u to=100u

let ie_max_ua = 1e6*ie_max
let isink_max_ua = 1e6*isink_max
let idd_max_ua = 1e6*idd_max
let late_isink_max_ua = 1e6*late_isink_max
print sp_gate_max_v sn_gate_max_v sn_gate_ramp_v ie_max_ua isink_max_ua
print idd_max_ua late_sn_gate_max_v late_sp_gate_max_v late_isink_max_ua
print drv_gate_max_v late_drv_gate_max_v amp_max_v
.endc
.end
