* loop_az: loop gain of the auto-zero nulling loop, in the auto-zero state
* (azi = azs = 1: Gm1's inputs shorted at vset; drv = 0: gate parked, the
* amplifier output free and loaded by the open series switch). The loop
* out -> hold switch -> g2a -> Gm2 -> folding node -> second stage -> out is
* opened at out, between loop_amp's two parts: VINJ sits between the second
* stage's output (amp, low impedance) and the hold switch (outh, a switch
* into Ch: high impedance at the loop's frequencies); T = -v(amp)/v(outh).
* Range hi, ISET 10 uA; a 1 kOhm resistive load keeps the driver's drain up.
.param rhi=1 az=1 rtie=1T
.include benches/loop_parts.inc
VINJ outh amp DC 0 AC 1
VWD ampd amp 0
.control
set num_threads=1
op
let vout_az = v(amp)
let vcorr_mv = 1000*(v(g2a) - v(g2b))
print vout_az vcorr_mv
ac dec 40 10 1G
let tl = -v(amp)/v(outh)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac t0_db find tdb at=10
meas ac ugf_hz when tdb=0 fall=1
meas ac phu find tph at=ugf_hz
let pm_deg = 180 + phu
print pm_deg
.endc
.end
