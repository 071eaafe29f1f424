* channel: one jasmine-stim stimulator channel
.include cells/core.sp
.subckt channel vdd vddl vss ibias iset e1 e2 azs azi drv p1 p2 n1 n2 rng
Xb vdd vss ibias pb pbc nb nbc bias_gen
Xc vdd vss iset sense amp r2hi r2lo azs_h azsb_h azi_h azib_h pb pbc nb nbc core
Xd vdd vss amp sink r2hi r2lo sense drv_h drvb_h rng_h rngb_h out_driver
Xbr vdd vddl vss e1 e2 sink p1 p2 n1 n2 hbridge
XLazs vdd vddl vss azs azs_h azsb_h levelshift
XLazi vdd vddl vss azi azi_h azib_h levelshift
XLdrv vdd vddl vss drv drv_h drvb_h levelshift
XLrng vdd vddl vss rng rng_h rngb_h levelshift
.ends channel
