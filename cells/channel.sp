* channel: one jasmine-stim stimulator channel on its own bias_gen
* Three bias_load instances stand for the array's other three channels, so
* that the bias lines carry what they carry in array4.
.include cells/stimulator.sp
.include cells/bias_load.sp
.subckt channel vdd vddl vss ibias iset e1 e2 azs azi drv p1 p2 n1 n2 rng
Xb vdd vss ibias pb pbc nb nbc bias_gen
Xs vdd vddl vss iset e1 e2 azs azi drv p1 p2 n1 n2 rng pb pbc nb nbc stimulator
Xl1 vdd vss pb pbc nb nbc bias_load
Xl2 vdd vss pb pbc nb nbc bias_load
Xl3 vdd vss pb pbc nb nbc bias_load
.ends channel
