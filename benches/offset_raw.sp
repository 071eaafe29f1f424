* offset_raw: input offset of the loop amplifier with auto-zero never run, for the datasheet
* Ch holds no correction: both held nodes are tied through 10 MOhm to sources
* at Gm2's reference, so only Gm1's and Gm2's own offsets remain.
.param rhi=1 az=0 rtie=10Meg
.include benches/loop_parts.inc
VWH outh amp 0
VWD ampd amp 0
.control
set num_threads=1
op
let vr = v(vref)
set vr = "$&vr"
alter vta dc = $vr
alter vtb dc = $vr
op
let vos_raw_uv = 1e6*(v(vset) - v(sense))
print vos_raw_uv
.endc
.end
