* offset: residual input offset of the auto-zeroed loop amplifier, closed loop
* Core (amplifier, mirror, resistor array) and output driver in the current
* loop, range hi, ISET 10 uA, a resistive 1 kOhm load from vdd. One auto-zero
* (20 us, azs falling 1 us before azi), then the pulse's control sequence:
* 100 us phase, 10 us gap (inputs shorted, correction held), 100 us phase.
* vos at a phase end = v(vset) - v(sense), averaged over its last 1 us; the
* figure is the larger magnitude of the two phase ends, in uV. Controls are
* VDD-level sources with 5 ns edges behind 1 kOhm (the level shifters' drive).
.param iset=10u
.include cells/core.sp
.option method=gear reltol=1e-4
VDD vdd 0 {vdd}
IB vdd ibias 10u
RBSH vdd ibias 100Meg
IS iset 0 {iset}
RSSH iset 0 1G
Xb vdd 0 ibias pb pbc nb nbc bias_gen
Xc vdd 0 iset sense amp r2hi r2lo azs azsb azi azib pb pbc nb nbc core
Xd vdd 0 amp sink r2hi r2lo sense drv drvb rng rngb out_driver
XRL vdd sink 0 rppd w=4u l=15.3u
* control sequence: az 0-20 us (azs to 19 us), phase 20-120, gap 120-130
* (azi high), phase 130-230
VAZS azs_s 0 PWL(0 {vdd} 19u {vdd} 19.005u 0)
VAZSB azsb_s 0 PWL(0 0 19u 0 19.005u {vdd})
VAZI azi_s 0 PWL(0 {vdd} 20u {vdd} 20.005u 0 120u 0 120.005u {vdd} 130u {vdd} 130.005u 0)
VAZIB azib_s 0 PWL(0 0 20u 0 20.005u {vdd} 120u {vdd} 120.005u 0 130u 0 130.005u {vdd})
VDRV drv_s 0 PWL(0 0 20u 0 20.005u {vdd} 120u {vdd} 120.005u 0 130u 0 130.005u {vdd})
VDRVB drvb_s 0 PWL(0 {vdd} 20u {vdd} 20.005u 0 120u 0 120.005u {vdd} 130u {vdd} 130.005u 0)
VRNG rng 0 {vdd}
VRNGB rngb 0 0
RAZS azs_s azs 1k
RAZSB azsb_s azsb 1k
RAZI azi_s azi 1k
RAZIB azib_s azib 1k
RDRV drv_s drv 1k
RDRVB drvb_s drvb 1k
.save v(xc.vset) v(sense) v(amp) v(xc.xamp.g2a) v(xc.xamp.g2b) v(sink)
.control
tran 20n 231u 0 50n
let vdiff = v(xc.vset) - v(sense)
let vcorr = v(xc.xamp.g2a) - v(xc.xamp.g2b)
meas tran vos1 avg vdiff from=119u to=120u
meas tran vos2 avg vdiff from=229u to=230u
meas tran vamp_az find v(amp) at=18u
meas tran vamp_ph find v(amp) at=119u
meas tran vset find v(xc.vset) at=119u
meas tran vcorr_az find vcorr at=18u
let vos_res_uv = 1e6*max(abs(vos1), abs(vos2))
print vos_res_uv
.endc
.end
