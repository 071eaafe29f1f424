* bias_gen: cascode bias lines from the bench's 10 uA IBIAS
* No self-biased loop, so no start-up state; only gates hang on the outputs,
* so one instance can feed a multi-channel array.
.subckt bias_gen vdd vss ibias pb pbc nb nbc
* --- input: nb's NMOS unit, Vov ~0.25 V at 10 uA, under a cascode diode at
* 4x its W/L, whose gate sets the copies' cascodes, so that every copy's
* unit sits at the input unit's Vds. The ibias pin is that gate: 1.73 V at
* tt and 1.91 V at ss_cold (bias_branches, schematic)
XMN0 nbd nbd vss vss sg13_hv_nmos w=8u l=2u ng=2
XMN0C ibias ibias nbd vss sg13_hv_nmos w=16u l=1u ng=2

* --- pb: 10 uA into the PMOS unit diode, which stands under a pbc cascode as
* the core's copies do (0.36 V across it at ss_cold) and so sets pb at their
* Vsd; cascode bulk to source as theirs
XMN1 pbn nbd vss vss sg13_hv_nmos w=8u l=2u ng=2
XMN1C pbd ibias pbn vss sg13_hv_nmos w=16u l=1u ng=2
XMP1 pbp pbd vdd vdd sg13_hv_pmos w=20u l=2u ng=4
XMP1C pbd pbc pbp pbp sg13_hv_pmos w=10u l=1u ng=2

* --- pbc: 5 uA into a PMOS diode at 1/12 of the unit's W/L (Vov ~2.4x),
* leaving ~0.3 V across a PMOS unit under a pbc cascode at ss_cold; 0.75 V
* across its NMOS cascode there
XMN2 pbcn nbd vss vss sg13_hv_nmos w=4u l=2u
XMN2C pbc ibias pbcn vss sg13_hv_nmos w=8u l=1u
XMP2 pbc pbc vdd vdd sg13_hv_pmos w=2u l=2.4u

* --- nbc: 5 uA from a half PMOS unit under a half pbc cascode into an NMOS
* diode at the same ratio
XMP3 nbcp pbd vdd vdd sg13_hv_pmos w=10u l=2u ng=2
XMP3C nbc pbc nbcp nbcp sg13_hv_pmos w=5u l=1u
XMN3 nbc nbc vss vss sg13_hv_nmos w=2u l=6u

* --- line filters, 10 kOhm: coupling on the long lines stays off the diodes
XRnb nbd nb vss rppd w=0.5u l=19u
XRpb pbd pb vss rppd w=0.5u l=19u
.ends bias_gen
