* input_mirror: 1:1 cascoded PMOS mirror, ISET into R1
.subckt input_mirror vdd iset imir pbc
* main pair, 300 um2 each: 0.55 % at 10 uA (3 sigma, ss_cold); the long
* gate buys it, because a wider one lowers Vov and gains almost nothing
* two instances so that each takes its own mismatch draw; four fingers as
* the four units a side of the common-centroid layout
XMP1 n1 iset vdd vdd sg13_hv_pmos w=30u l=10u ng=4
XMP2 n2 iset vdd vdd sg13_hv_pmos w=30u l=10u ng=4
* cascodes hold both at one Vsd whatever vset and the iset pin do; bulk
* to source for headroom
XMP1C iset pbc n1 n1 sg13_hv_pmos w=10u l=1u ng=2
XMP2C imir pbc n2 n2 sg13_hv_pmos w=10u l=1u ng=2
.ends input_mirror
