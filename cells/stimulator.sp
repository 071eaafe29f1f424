* stimulator: the channel proper, fed by a bias_gen outside it
.include cells/core.sp
.subckt stimulator vdd vddl vss iset e1 e2 azs azi drv p1 p2 n1 n2 rng pb pbc nb nbc
Xc vdd vss iset sense amp r2hi r2lo azs_h azsb_h azi_h azib_h pb pbc nb nbc core
Xd vdd vss amp sink r2hi r2lo sense drv_h drvb_h rng_h rngb_h out_driver
XLp1 vdd vddl vss p1 p1_h p1b_h levelshift
XLp2 vdd vddl vss p2 p2_h p2b_h levelshift
XLn1 vdd vddl vss n1 n1_h n1b_h levelshift
XLn2 vdd vddl vss n2 n2_h n2b_h levelshift
Xbr vdd vss e1 e2 sink p1_h p2_h n1b_h n2b_h hbridge
XLazs vdd vddl vss azs azs_h azsb_h levelshift
XLazi vdd vddl vss azi azi_h azib_h levelshift
XLdrv vdd vddl vss drv drv_h drvb_h levelshift
XLrng vdd vddl vss rng rng_h rngb_h levelshift
.ends stimulator
