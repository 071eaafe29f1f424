* loop_az: loop gain of the auto-zero nulling loop, in the auto-zero state
* The loop out -> hold switch -> g2a -> Gm2 -> folding node -> second stage -> out
* is opened between loop_amp's two parts: VINJ sits between the second stage's
* output (amp, low impedance) and the hold switch (outh, a switch into Ch),
* so T = -v(amp)/v(outh).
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
