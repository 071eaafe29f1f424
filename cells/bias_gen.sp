* bias_gen: cascode bias for every block of the channel, from the bench's
* 10 uA IBIAS (pushed into ibias). No self-biased loop, hence no start-up
* state. Only gates hang on pb pbc nb nbc, so one instance can later feed a
* multi-channel array. Unit device currents: 10 uA (nb/pb), 5 uA (cascode legs).
* Supply current: IBIAS 10 uA + pb leg 10 uA + two cascode legs 5 uA = 30 uA.
.subckt bias_gen vdd vss ibias pb pbc nb nbc
* nb: NMOS unit sink, Vov ~0.25 V at 10 uA; L = 2u for output resistance
* and matching with the mirrors that copy it (same W/L in every block).
XMN0 ibias ibias vss vss sg13_hv_nmos w=8u l=2u ng=2
* pb leg: a copy of nb sinks 10 uA from the PMOS unit diode (Vov ~0.25 V).
XMN1 pbd ibias vss vss sg13_hv_nmos w=8u l=2u ng=2
XMP1 pbd pbd vdd vdd sg13_hv_pmos w=20u l=2u ng=4
* pbc leg: 5 uA into a weak PMOS diode (W/L 1/12 of the unit at half the
* current: Vov about 2.4x): pbc sits low enough that a PMOS unit under a
* pbc cascode keeps ~0.3 V across it at ss_cold.
XMN2 pbc ibias vss vss sg13_hv_nmos w=4u l=2u
XMP2 pbc pbc vdd vdd sg13_hv_pmos w=2u l=2.4u
* nbc leg: 5 uA from a PMOS half-unit into a weak NMOS diode (same ratio):
* nbc ~ Vth + 2.4 Vov, so an NMOS unit under an nbc cascode has ~0.3 V.
XMP3 nbc pbd vdd vdd sg13_hv_pmos w=10u l=2u ng=2
XMN3 nbc nbc vss vss sg13_hv_nmos w=2u l=6u
* output ties: none. Estimated wire loads on the four bias lines, which run
* to every block (about 300 um of Metal2 each): 30 fF.
C_pb pb vss 30f
C_pbc pbc vss 30f
C_nb nb vss 30f
C_nbc nbc vss 30f
* Bias-line filters: rppd 10 kOhm each (38 squares) with the line's own
* load; they keep coupling on the long lines off the reference diodes.
XRnb ibias nb vss rppd w=0.5u l=19u
XRpb pbd pb vss rppd w=0.5u l=19u
.ends bias_gen
