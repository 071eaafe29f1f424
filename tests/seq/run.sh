#!/bin/bash
# Sequencer bench around the channel model, on the product's short and on the channel benches' build
set -euo pipefail
cd "$(dirname "$0")/../.."
params=model/params_tt.txt
mkdir -p build/seq
for file in rtl/jasmine_seq.sv model/jasmine_channel.sv "$params"; do
  [[ -f $file ]] || { echo "error: $file is missing" >&2; exit 1; }
done

for short in 1000 20; do
  vvp_file=build/seq/jasmine_seq_model_tb_$short.vvp
  log=build/seq/jasmine_seq_model_tb_$short.log
  echo "short_cyc = $short"
  iverilog -g2012 -Wall -P jasmine_seq_model_tb.SHORT_CYC=$short -o "$vvp_file" \
    rtl/jasmine_seq.sv model/jasmine_channel.sv tests/seq/jasmine_seq_model_tb.sv
  status=0
  vvp -n "$vvp_file" +params="$params" > "$log" 2>&1 || status=$?

  # the model prints figures of its own after each pulse: only the bench's lines are passed on
  grep -E '^(FAIL|UNKNOWN|pulse at|checks = |failures = |unknown_outputs = )' "$log" || true
  if (( status != 0 )); then
    tail -n 5 "$log" >&2
    echo "error: vvp exited with $status" >&2
    exit 1
  fi
  for figure in checks failures unknown_outputs; do
    grep -q "^$figure = [0-9]\+$" "$log" || { echo "error: no $figure in $log" >&2; exit 1; }
  done
done
