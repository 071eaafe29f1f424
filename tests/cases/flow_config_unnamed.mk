# A flow configuration that names no design (tests/test_flow4.py)
export PLATFORM = ihp-sg13g2
export SDC_FILE = flow/jasmine_seq.sdc
