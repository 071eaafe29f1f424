* offset.inc: the amplifier's input error over one pulse into the electrode, through the bridge
* set by the including deck: rser, the electrode's series resistor
* Every control comes from 1.2 V logic through a kit buffer and a level shifter, as in the
* channel: the hold switches' charge follows the edges of their gates.
.param iset=10u
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/core.sp
.option method=gear reltol=1e-4
* KLU is faster than SPARSE on this matrix; nothing here runs .noise
.option klu
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
IB vdd ibias 10u
RBSH vdd ibias 100Meg
IS iset 0 {iset}
RSSH iset 0 1G
Xb vdd 0 ibias pb pbc nb nbc bias_gen
Xc vdd 0 iset sense amp r2hi r2lo azs_h azsb_h azi_h azib_h pb pbc nb nbc core
Xd vdd 0 amp sink r2hi r2lo sense drv_h drvb_h rng_h rngb_h out_driver
XLp1 vdd vddl 0 p1 p1_h p1b_h levelshift
XLp2 vdd vddl 0 p2 p2_h p2b_h levelshift
XLn1 vdd vddl 0 n1 n1_h n1b_h levelshift
XLn2 vdd vddl 0 n2 n2_h n2b_h levelshift
Xbr vdd 0 e1 e2 sink p1_h p2_h n1b_h n2b_h hbridge
XLazs vdd vddl 0 azs azs_h azsb_h levelshift
XLazi vdd vddl 0 azi azi_h azib_h levelshift
XLdrv vdd vddl 0 drv drv_h drvb_h levelshift
XLrng vdd vddl 0 rng rng_h rngb_h levelshift

* --- electrode model, discharged at the start
RE e1 ec {rser}
CE ec e2 100n
RES e1 e2 1Meg

* --- the pulse (us): auto-zero 0-20 (azs to 19), pre-cathodic 20-24,
* cathodic 24-124, gap 124-130 (correction held), pre-anodic 130-134,
* anodic 134-234; 1.2 V levels, 1 ns edges, through kit buffers
VAZS azss 0 PWL(0 {vddl} 19u {vddl} 19.001u 0)
VAZI azis 0 PWL(0 {vddl} 20u {vddl} 20.001u 0 124u 0 124.001u {vddl} 130u {vddl} 130.001u 0)
VDRV drvs 0 PWL(0 0 20u 0 20.001u {vddl} 124u {vddl} 124.001u 0 130u 0 130.001u {vddl})
VRNG rngs 0 {vddl}
VP1 p1s 0 PWL(0 0 24u 0 24.001u {vddl} 134u {vddl} 134.001u 0)
VP2 p2s 0 PWL(0 0 20u 0 20.001u {vddl} 24u {vddl} 24.001u 0 134u 0 134.001u {vddl})
VN1 n1s 0 PWL(0 0 20u 0 20.001u {vddl} 124u {vddl} 124.001u 0)
VN2 n2s 0 PWL(0 0 130u 0 130.001u {vddl})
XBAZS azs azss vddl 0 sg13g2_buf_1
XBAZI azi azis vddl 0 sg13g2_buf_1
XBDRV drv drvs vddl 0 sg13g2_buf_1
XBRNG rng rngs vddl 0 sg13g2_buf_1
XBP1 p1 p1s vddl 0 sg13g2_buf_1
XBP2 p2 p2s vddl 0 sg13g2_buf_1
XBN1 n1 n1s vddl 0 sg13g2_buf_1
XBN2 n2 n2s vddl 0 sg13g2_buf_1

.save v(xc.vset) v(sense) v(xd.gate) v(sink)
.control
set num_threads=1
* largest step 200 ns: the loop's period is 1 us or more and the figures are
* 1 us means; a 50 ns step gave the same offsets within 0.02 uV and took twice
* as long
tran 20n 234u 0 200n

* input error over the last 1 us of each phase, and the larger
let vdiff = v(xc.vset) - v(sense)
meas tran vos_c avg vdiff from=123u to=124u
meas tran vos_a avg vdiff from=233u to=234u
meas tran gate_c0 find v(xd.gate) at=34u
meas tran gate_c1 find v(xd.gate) at=123.5u
meas tran sink_c1 find v(sink) at=123.5u
meas tran sink_a1 find v(sink) at=233.5u
let vos_cath_uv = 1e6*abs(vos_c)
let vos_anod_uv = 1e6*abs(vos_a)
let vos_res_uv = 1e6*max(abs(vos_c), abs(vos_a))
let gate_ramp_mv = 1e3*(gate_c1 - gate_c0)
* signed as the model takes it, sense - vset
let vos_cath_v = -vos_c
let vos_anod_v = -vos_a
print vos_cath_uv vos_anod_uv vos_res_uv gate_ramp_mv sink_c1 sink_a1 vos_cath_v vos_anod_v
.endc
