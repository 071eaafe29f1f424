* loop: hand-written input of tests/test_model_bench.py, it includes itself
.include loop.sp
.end
