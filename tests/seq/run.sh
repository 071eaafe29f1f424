#!/bin/bash
# Builds and runs the sequencer's bench on both builds: the product's short (SHORT_CYC = 1000) and
# the channel benches' short (SHORT_CYC = 20). Prints checks, failures and unknown_outputs for
# each; exits non-zero when a build, a run or a check fails, or when the figures are missing.
set -euo pipefail
cd "$(dirname "$0")/../.."
mkdir -p build/rtl
status=0
for short in 1000 20; do
  vvp_file=build/rtl/jasmine_seq_tb_$short.vvp
  log=build/rtl/jasmine_seq_tb_$short.log
  echo "short_cyc = $short"
  iverilog -g2012 -Wall -P jasmine_seq_tb.SHORT_CYC=$short -o "$vvp_file" \
    rtl/jasmine_seq.sv tests/seq/jasmine_seq_tb.sv
  if ! vvp -n "$vvp_file" > "$log" 2>&1; then status=1; fi
  grep -v '^VCD\|^\$finish\|finish called' "$log" || true
  grep -q '^failures = 0$' "$log" || status=1
  grep -q '^unknown_outputs = 0$' "$log" || status=1
done
exit $status
