* offset: residual input offset of the auto-zeroed amplifier at both phase ends, 1 kOhm + 100 nF electrode
.param rser=1k
.include benches/offset.inc
.end
