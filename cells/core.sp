* core: the drawn core, loop_amp + input_mirror + res_array.
* vset (R1's top) feeds the amplifier's inp; R1 returns at R2's return.
.include input_mirror.sp
.include res_array.sp
.include loop_amp.sp
.subckt core vdd vss iset sense out r2hi r2lo azs azsb azi azib pb pbc nb nbc
Xmir vdd iset vset pbc input_mirror
Xres vset r2hi r2lo vss res_array
Xamp vdd vss vset sense out azs azsb azi azib pb pbc nb nbc loop_amp
.ends core
