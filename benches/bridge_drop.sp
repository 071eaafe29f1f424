* bridge_drop: drop across a conducting top and bottom switch of the bridge with its wiring, at 1 mA
.include cells/hbridge.sp
VDD vdd 0 {vdd}
* sink at the driver's compliance level
VSKC skc 0 0.5
VSKA ska 0 0.5

* cathodic: SP2 and SN1 conduct, 1 mA from e2 through the load to e1
XC vdd 0 c1 c2 skc vdd 0 0 vdd hbridge
ILC c2 c1 1m

* anodic: SP1 and SN2 conduct, 1 mA from e1 through the load to e2
XA vdd 0 a1 a2 ska 0 vdd vdd 0 hbridge
ILA a1 a2 1m

.control
set num_threads=1
op
let drop_cath_v = (v(vdd) - v(c2)) + (v(c1) - v(skc))
let drop_anod_v = (v(vdd) - v(a1)) + (v(a2) - v(ska))
let top_cath_v = v(vdd) - v(c2)
let bottom_cath_v = v(c1) - v(skc)
let drop_v = (drop_cath_v + drop_anod_v + abs(drop_cath_v - drop_anod_v))/2
print drop_cath_v drop_anod_v top_cath_v bottom_cath_v drop_v
.endc
.end
