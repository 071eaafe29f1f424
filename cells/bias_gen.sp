* bias_gen: cascode bias lines from the bench's 10 uA IBIAS
* No self-biased loop, so no start-up state; only gates hang on the outputs,
* so one instance can feed a multi-channel array.
.subckt bias_gen vdd vss ibias pb pbc nb nbc
* --- nb: NMOS unit, Vov ~0.25 V at 10 uA, L 2u as in every copy
XMN0 ibias ibias vss vss sg13_hv_nmos w=8u l=2u ng=2
* --- pb: PMOS unit diode at 10 uA
XMN1 pbd ibias vss vss sg13_hv_nmos w=8u l=2u ng=2
XMP1 pbd pbd vdd vdd sg13_hv_pmos w=20u l=2u ng=4
* --- pbc: 5 uA into a PMOS diode at 1/12 of the unit's W/L (Vov ~2.4x),
* leaving ~0.3 V across a PMOS unit under a pbc cascode at ss_cold
XMN2 pbc ibias vss vss sg13_hv_nmos w=4u l=2u
XMP2 pbc pbc vdd vdd sg13_hv_pmos w=2u l=2.4u
* --- nbc: 5 uA into an NMOS diode at the same ratio
XMP3 nbc pbd vdd vdd sg13_hv_pmos w=10u l=2u ng=2
XMN3 nbc nbc vss vss sg13_hv_nmos w=2u l=6u
* --- estimated wire loads, ~300 um of Metal2 a line
C_pb pb vss 30f
C_pbc pbc vss 30f
C_nb nb vss 30f
C_nbc nbc vss 30f
* --- line filters, 10 kOhm: coupling on the long lines stays off the diodes
XRnb ibias nb vss rppd w=0.5u l=19u
XRpb pbd pb vss rppd w=0.5u l=19u
.ends bias_gen
