* bias_load: the gates that n stimulators hang on the bias lines
* Each device as in the core, n times as wide in n times the fingers, its other terminals
* at its rail.
.subckt bias_load vdd vss pb pbc nb nbc n=1
* --- pb: Gm1 and Gm2 tails, Gm2's reference, second stage
XLT1 vdd pb vdd vdd sg13_hv_pmos w={20u*n} l=2u ng={4*n}
XLT2 vdd pb vdd vdd sg13_hv_pmos w={2u*n} l=2u ng={n}
XLR vdd pb vdd vdd sg13_hv_pmos w={10u*n} l=2u ng={2*n}
XL7 vdd pb vdd vdd sg13_hv_pmos w={40u*n} l=2u ng={8*n}
* --- pbc: Gm1 tail's cascode, the load's cascodes, the input mirror's cascodes
XLT1C vdd pbc vdd vdd sg13_hv_pmos w={10u*n} l=1u ng={2*n}
XLLCA vdd pbc vdd vdd sg13_hv_pmos w={4u*n} l=1u ng={n}
XLLCB vdd pbc vdd vdd sg13_hv_pmos w={4u*n} l=1u ng={n}
XLM1C vdd pbc vdd vdd sg13_hv_pmos w={10u*n} l=1u ng={2*n}
XLM2C vdd pbc vdd vdd sg13_hv_pmos w={10u*n} l=1u ng={2*n}
* --- nb: folding sinks
XLFA vss nb vss vss sg13_hv_nmos w={32u*n} l=8u ng={2*n}
XLFB vss nb vss vss sg13_hv_nmos w={32u*n} l=8u ng={2*n}
* --- nbc: folding cascodes
XLCA vss nbc vss vss sg13_hv_nmos w={8u*n} l=1u ng={2*n}
XLCB vss nbc vss vss sg13_hv_nmos w={8u*n} l=1u ng={2*n}
.ends bias_load
