* input_mirror: 1:1 low-voltage cascode PMOS mirror. The bench's DAC sinks
* ISET (1-10 uA) from iset; the copy (imir) flows into R1 (20 kOhm), giving
* vset = 20-200 mV. The cascodes (gate pbc) hold both main devices at one
* Vsd, so the ratio does not move with vset or with iset's voltage (~2 V).
* Ratio error budget 0.6 % at 10 uA, 2 % at 1 uA (3 sigma): main pair
* 30u/8u each (240 um2), Vov ~0.4 V at 10 uA; drawn as two separate
* instances so that each takes its own mismatch draw.
.subckt input_mirror vdd iset imir pbc
XMP1 n1 iset vdd vdd sg13_hv_pmos w=30u l=8u ng=3
XMP2 n2 iset vdd vdd sg13_hv_pmos w=30u l=8u ng=3
* cascodes: Vov ~0.25 V at 10 uA; bulk to source (own well) for headroom
XMP1C iset pbc n1 n1 sg13_hv_pmos w=10u l=1u ng=2
XMP2C imir pbc n2 n2 sg13_hv_pmos w=10u l=1u ng=2
.ends input_mirror
