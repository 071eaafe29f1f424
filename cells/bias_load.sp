* bias_load: the gates that one stimulator hangs on the bias lines
* Each device as in the core, its other terminals at its rail.
.subckt bias_load vdd vss pb pbc nb nbc
* --- pb: Gm1 and Gm2 tails, Gm2's reference, second stage
XLT1 vdd pb vdd vdd sg13_hv_pmos w=20u l=2u ng=4
XLT2 vdd pb vdd vdd sg13_hv_pmos w=2u l=2u
XLR vdd pb vdd vdd sg13_hv_pmos w=10u l=2u ng=2
XL7 vdd pb vdd vdd sg13_hv_pmos w=40u l=2u ng=8
* --- pbc: Gm1 tail's cascode, the load's cascodes, the input mirror's cascodes
XLT1C vdd pbc vdd vdd sg13_hv_pmos w=10u l=1u ng=2
XLLCA vdd pbc vdd vdd sg13_hv_pmos w=4u l=1u
XLLCB vdd pbc vdd vdd sg13_hv_pmos w=4u l=1u
XLM1C vdd pbc vdd vdd sg13_hv_pmos w=10u l=1u ng=2
XLM2C vdd pbc vdd vdd sg13_hv_pmos w=10u l=1u ng=2
* --- nb: folding sinks
XLFA vss nb vss vss sg13_hv_nmos w=32u l=8u ng=2
XLFB vss nb vss vss sg13_hv_nmos w=32u l=8u ng=2
* --- nbc: folding cascodes
XLCA vss nbc vss vss sg13_hv_nmos w=8u l=1u ng=2
XLCB vss nbc vss vss sg13_hv_nmos w=8u l=1u ng=2
.ends bias_load
