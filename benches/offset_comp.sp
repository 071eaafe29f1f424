* offset_comp: input error at the compliance point, 1.2 kOhm + 100 nF electrode (2.2 V at 1 mA)
.param rser=1.2k
.include benches/offset.inc
.end
