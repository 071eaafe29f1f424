* model_offset: the residual offset at both phase ends, signed as the model takes it (sense - vset)
.param rser=1k
.include benches/offset.inc
.end
