* loop.inc: the current loop's gain, opened at the driver gate, held state
* The injection VINJ sits between the amplifier output (amp, low impedance) and
* the driver's series switch (ampd, a gate), so the operating point is the
* closed loop's and T = -v(amp)/v(ampd).
* .nodeset releases the held nodes after a first pass, so each case first
* solves the auto-zero state, ties g2a and g2b through 10 MOhm to sources at
* those voltages, and only then solves the held state; held_shift_mv is how
* far they moved. pm_deg is the worst of the four cases (electrode resistor
* 1 kOhm and 2.2 kOhm, ISET 1 and 10 uA), ugf_hz its crossover.
.param az=1 rtie=10Meg
.include benches/loop_parts.inc
VINJ ampd amp DC 0 AC 1
VWH outh amp 0
* R2's nominal value for the delivered-current check, by range
RR2 r2n 0 {200*rhi + 2000*(1-rhi)}
.control
set num_threads=1
setplot const
let vh = @vdd[dc]
let r2 = @rr2[resistance]
let pmw = 1000
let shiftw = 0
let ugfw = 0
foreach iset 1e-6 10e-6
  foreach rl 1000 2200
    alter is dc = $iset
    alter rl resistance = $rl
    * auto-zero state
    alter vazs dc = vh
    alter vazsb dc = 0
    alter vazi dc = vh
    alter vazib dc = 0
    alter vdrv dc = 0
    alter vdrvb dc = vh
    op
    let ga = v(g2a)
    let gb = v(g2b)
    set ga = "$&ga"
    set gb = "$&gb"
    alter vta dc = $ga
    alter vtb dc = $gb
    * held state, loop closed through the driver
    alter vazs dc = 0
    alter vazsb dc = vh
    alter vazi dc = 0
    alter vazib dc = vh
    alter vdrv dc = vh
    alter vdrvb dc = 0
    op
    let dga_mv = 1000*(v(g2a) - $ga)
    let dgb_mv = 1000*(v(g2b) - $gb)
    let inom = $iset*20000/const.r2
    let iout_err_pct = 100*(i(vil) - inom)/inom
    let vgate = v(xd.gate)
    let shift = max(abs(dga_mv), abs(dgb_mv))
    if shift > const.shiftw
      let const.shiftw = shift
    end
    echo "case iset=$iset rl=$rl held: g2a $ga V moved $&dga_mv mV, g2b $gb V moved $&dgb_mv mV; gate $&vgate V; delivered current error $&iout_err_pct %"
    ac dec 40 10 1G
    let tl = -v(amp)/v(ampd)
    let tdb = db(tl)
    let tph = 180/pi*cph(tl)
    meas ac ugf when tdb=0 fall=1
    meas ac phu find tph at=ugf
    let pm = 180 + phu
    echo "case iset=$iset rl=$rl: ugf $&ugf Hz, pm $&pm deg"
    if pm < const.pmw
      let const.pmw = pm
      let const.ugfw = ugf
    end
    setplot const
  end
end
setplot const
let pm_deg = pmw
let ugf_hz = ugfw
let held_shift_mv = shiftw
print pm_deg ugf_hz held_shift_mv
.endc
