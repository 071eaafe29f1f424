* channel: one jasmine-stim stimulator channel on its own bias_gen
* One bias_load of three channels' gates stands for the array's other three
* channels, so that the bias lines carry what they carry in array4. One
* instance of three times the width simulates faster than three instances.
.include cells/stimulator.sp
.include cells/bias_load.sp
.subckt channel vdd vddl vss ibias iset e1 e2 azs azi drv p1 p2 n1 n2 rng
Xb vdd vss ibias pb pbc nb nbc bias_gen
Xs vdd vddl vss iset e1 e2 azs azi drv p1 p2 n1 n2 rng pb pbc nb nbc stimulator
Xl vdd vss pb pbc nb nbc bias_load n=3
.ends channel
