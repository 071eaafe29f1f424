* loop_parts.inc: the current loop at DC levels, for the loop, noise, raw
* offset and budget benches. The core's blocks are placed one by one
* (input_mirror, res_array, the two parts of loop_amp) so that the held
* nodes g2a, g2b and the amplifier's output are reachable. The including
* deck joins the amplifier output amp to the hold's input outh and to the
* driver's input ampd (a wire or the loop's injection source), and sets:
*   rhi   1: high range (R2 = 200 Ohm), 0: low range (R2 = 2 kOhm)
*   az    1: auto-zero state (azi = azs = 1, gate parked), 0: phase state
*   rtie  the ties of the held nodes to VTA, VTB (the deck sets those)
* Controls sit at the level shifters' output levels, behind 1 kOhm; decks
* change state with `alter` on the V sources. ISET 10 uA with its 1 GOhm
* shunt; the load is resistive, 1 kOhm from vdd (the electrode's capacitor
* is open at DC; the bridge's two closed switches add ~250 Ohm at 1 mA).
.include cells/input_mirror.sp
.include cells/res_array.sp
.include cells/loop_amp.sp
.include cells/out_driver.sp
.include cells/bias_gen.sp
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
RL vdd sink 1k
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
