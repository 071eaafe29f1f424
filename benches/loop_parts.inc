* loop_parts.inc: the current loop at DC levels, the core's blocks placed one by one
* The including deck joins the amplifier output amp to the hold's input outh
* and to the driver's input ampd (a wire or an injection source), and sets
* rhi (1: R2 = 200 Ohm), az (1: auto-zero state, 0: phase state) and rtie
* (the ties of the held nodes to VTA, VTB). Decks change state with `alter`.
.include cells/input_mirror.sp
.include cells/res_array.sp
.include cells/loop_amp.sp
.include cells/out_driver.sp
.include cells/bias_gen.sp
.include cells/hbridge.sp
VDD vdd 0 {vdd}
IB vdd ibias 10u
RBSH vdd ibias 100Meg
IS iset 0 10u
RSSH iset 0 1G
Xb vdd 0 ibias pb pbc nb nbc bias_gen
Xmir vdd iset vset pbc input_mirror
Xres vset r2hi r2lo 0 res_array
Xgm vdd 0 vset sense amp g2a g2b vref azi azib pb pbc nb nbc loop_amp_gm
Xh vdd 0 outh vref g2a g2b azs azsb loop_amp_hold
Xd vdd 0 ampd sink r2hi r2lo sense drv drvb rng rngb out_driver

* The schematics carry no wire loads: the drawn core's, from its extracted netlist.
.include benches/loop_loads.inc

* --- load as in the cathodic phase: VDD, SP2, the electrode's resistor RL
* (its capacitor is open at DC), SN1, the driver; VIL reads the current.
* The bridge without its level shifters, whose latches failed operating points
* at ss_cold: its shifted controls at their cathodic levels.
Xbr vdd 0 e1 e2 sink vdd 0 0 vdd hbridge
VIL e2 el 0
RL el e1 1k

* --- held nodes' ties, controls at the level shifters' levels behind 1 kOhm
VTA ta 0 0.9
VTB tb 0 0.9
RTA ta g2a {rtie}
RTB tb g2b {rtie}
VAZS azs_s 0 {vdd*az}
VAZSB azsb_s 0 {vdd*(1-az)}
VAZI azi_s 0 {vdd*az}
VAZIB azib_s 0 {vdd*(1-az)}
VDRV drv_s 0 {vdd*(1-az)}
VDRVB drvb_s 0 {vdd*az}
VRNG rng_s 0 {vdd*rhi}
VRNGB rngb_s 0 {vdd*(1-rhi)}
RAZS azs_s azs 1k
RAZSB azsb_s azsb 1k
RAZI azi_s azi 1k
RAZIB azib_s azib 1k
RDRV drv_s drv 1k
RDRVB drvb_s drvb 1k
RRNG rng_s rng 1k
RRNGB rngb_s rngb 1k
