* top: hand-written input of tests/test_model_bench.py
.include parts/outer.sp
XA a b amp
XB b c kept
.end
