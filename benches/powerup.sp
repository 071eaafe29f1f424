* powerup: the bridge's state while the logic supply is off (DR-11)
* Part A: vddl held at 0 V for the whole run; VDD ramps 0 -> {vdd} over
* 0-20 us. The logic inputs p1 p2 n1 n2 come from kit buffers sg13g2_buf_1
* powered from that dead vddl with their inputs at 0 V (the sequencer's
* unpowered outputs). The electrode (1 kOhm + 100 nF, shunted by 1 MOhm)
* starts charged to 1 V, e1 side positive. The driver is parked: a bench
* hv NMOS with a 300 Ohm source resistor, gate held at 0 V through 100 kOhm.
* Part B: a second bridge and electrode on the same VDD, whose vddl comes up
* late: it ramps 0 -> {vddl} over 70-80 us, 50 us after VDD is up, with the
* buffer inputs held low.
* Expected: every top on (gate low: electrode shorted), every bottom off
* (gate low). The electrode then discharges its own 1 V through the two
* tops: ie starts near 1 V / 1 kOhm and decays with 1 kOhm x 100 nF; no
* current comes from the supply or flows into the driver.
* Figures (VDD is taken as up from 21 us, 1 us after its ramp ends):
*   sp_gate_max_v, sn_gate_max_v   highest gate of SP1/SP2 and SN1/SN2,
*                  part A, over the last half of the run (50-100 us)
*   sn_gate_ramp_v highest SN gate of part A while VDD ramps (0-20 us)
*   ie_max_ua      part A, largest |electrode current| once VDD is up
*                  (21-100 us): the electrode's own discharge, <= 1000 uA
*   isink_max_ua   part A, largest |current| into the parked driver, 21-100 us
*   idd_max_ua     largest supply current of both parts, 21-100 us (the
*                  discharge circulates through the tops, not the supply)
*   late_sn_gate_max_v, late_sp_gate_max_v  part B, highest SN and SP gate
*                  once VDD is up (21-100 us, vddl rising at 70-80 us)
*   late_isink_max_ua  part B, largest |driver current|, 21-100 us
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/levelshift.sp
.include cells/hbridge.sp
.option method=gear reltol=1e-4
VDD vdd 0 PWL(0 0 20u {vdd})
* --- part A: vddl dead
VDDLA vddla 0 0
XBP1 p1 0 vddla 0 sg13g2_buf_1
XBP2 p2 0 vddla 0 sg13g2_buf_1
XBN1 n1 0 vddla 0 sg13g2_buf_1
XBN2 n2 0 vddla 0 sg13g2_buf_1
XB vdd vddla 0 e1 e2 sink p1 p2 n1 n2 hbridge
VIE e1 ea 0
RE ea eb 1k
CE eb e2 100n
RSH ea e2 1Meg
RG g 0 100k
XMS sink g src 0 sg13_hv_nmos w=40u l=1u ng=4
VIS src srm 0
RS srm 0 300
* --- part B: vddl late
VDDLB vddlb 0 PWL(0 0 70u 0 80u {vddl})
XCP1 q1 0 vddlb 0 sg13g2_buf_1
XCP2 q2 0 vddlb 0 sg13g2_buf_1
XCN1 m1 0 vddlb 0 sg13g2_buf_1
XCN2 m2 0 vddlb 0 sg13g2_buf_1
XC vdd vddlb 0 f1 f2 sinkb q1 q2 m1 m2 hbridge
VIF f1 fa 0
RF fa fb 1k
CF fb f2 100n
RSHF fa f2 1Meg
RGB gb 0 100k
XMSB sinkb gb srcb 0 sg13_hv_nmos w=40u l=1u ng=4
VISB srcb srmb 0
RSB srmb 0 300
.ic v(eb)=1 v(e2)=0 v(fb)=1 v(f2)=0
.save v(xb.gp1) v(xb.gp2) v(xb.gn1) v(xb.gn2) v(xc.gp1) v(xc.gp2)
+ v(xc.gn1) v(xc.gn2) i(vie) i(vis) i(visb) i(vdd)
.control
tran 1n 100u 0 100n
let spa = (v(xb.gp1) + v(xb.gp2) + abs(v(xb.gp1) - v(xb.gp2)))/2
let sna = (v(xb.gn1) + v(xb.gn2) + abs(v(xb.gn1) - v(xb.gn2)))/2
let spb = (v(xc.gp1) + v(xc.gp2) + abs(v(xc.gp1) - v(xc.gp2)))/2
let snb = (v(xc.gn1) + v(xc.gn2) + abs(v(xc.gn1) - v(xc.gn2)))/2
meas tran sp_gate_max_v max spa from=50u to=100u
meas tran sn_gate_max_v max sna from=50u to=100u
meas tran sn_gate_ramp_v max sna from=0 to=20u
let ie = abs(i(vie))
let isk = abs(i(vis))
let idd = abs(i(vdd))
let iskb = abs(i(visb))
meas tran ie_max max ie from=21u to=100u
meas tran isink_max max isk from=21u to=100u
meas tran idd_max max idd from=21u to=100u
meas tran late_sn_gate_max_v max snb from=21u to=100u
meas tran late_sp_gate_max_v max spb from=21u to=100u
meas tran late_isink_max max iskb from=21u to=100u
let ie_max_ua = 1e6*ie_max
let isink_max_ua = 1e6*isink_max
let idd_max_ua = 1e6*idd_max
let late_isink_max_ua = 1e6*late_isink_max
print sp_gate_max_v sn_gate_max_v sn_gate_ramp_v ie_max_ua isink_max_ua
print idd_max_ua late_sn_gate_max_v late_sp_gate_max_v late_isink_max_ua
.endc
.end
