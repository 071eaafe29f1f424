* core: loop amplifier, input mirror and resistor array, drawn as one layout
.include input_mirror.sp
.include res_array.sp
.include loop_amp.sp
.subckt core vdd vss iset sense out r2hi r2lo azs azsb azi azib pb pbc nb nbc
Xmir vdd iset vset pbc input_mirror
Xres vset r2hi r2lo vss res_array
Xamp vdd vss vset sense out azs azsb azi azib pb pbc nb nbc loop_amp
.ends core
