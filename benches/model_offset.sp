* model_offset: the residual offset at both phase ends, signed as the model takes it (sense - vset)
.param rser=1k
.include benches/offset.inc
.control
let vos_cath_v = -vos_c
let vos_anod_v = -vos_a
print vos_cath_v vos_anod_v
.endc
.end
