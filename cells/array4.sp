* array4: four stimulator channels on one bias_gen
.include cells/stimulator.sp
.subckt array4 vdd vss vddl ibias
+ iset0 e1_0 e2_0 azs0 azi0 drv0 p1_0 p2_0 n1_0 n2_0 rng0
+ iset1 e1_1 e2_1 azs1 azi1 drv1 p1_1 p2_1 n1_1 n2_1 rng1
+ iset2 e1_2 e2_2 azs2 azi2 drv2 p1_2 p2_2 n1_2 n2_2 rng2
+ iset3 e1_3 e2_3 azs3 azi3 drv3 p1_3 p2_3 n1_3 n2_3 rng3
Xb vdd vss ibias pb pbc nb nbc bias_gen
Xs0 vdd vddl vss iset0 e1_0 e2_0 azs0 azi0 drv0 p1_0 p2_0 n1_0 n2_0 rng0 pb pbc nb nbc stimulator
Xs1 vdd vddl vss iset1 e1_1 e2_1 azs1 azi1 drv1 p1_1 p2_1 n1_1 n2_1 rng1 pb pbc nb nbc stimulator
Xs2 vdd vddl vss iset2 e1_2 e2_2 azs2 azi2 drv2 p1_2 p2_2 n1_2 n2_2 rng2 pb pbc nb nbc stimulator
Xs3 vdd vddl vss iset3 e1_3 e2_3 azs3 azi3 drv3 p1_3 p2_3 n1_3 n2_3 rng3 pb pbc nb nbc stimulator
.ends array4
