* missing: hand-written input of tests/test_model_bench.py, its include is absent
.include parts/absent.sp
.end
