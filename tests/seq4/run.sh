#!/bin/bash
# Four-channel sequencer bench around four channel models, on the product's short and on the channel benches' build
set -euo pipefail
cd "$(dirname "$0")/../.."
params=model/params_tt.txt
mkdir -p build/seq4
for file in rtl/jasmine_seq.sv rtl/jasmine_seq4.sv model/jasmine_channel.sv tests/seq4/jasmine_seq4_model_tb.sv "$params"; do
  [[ -f $file ]] || { echo "error: $file is missing" >&2; exit 1; }
done

for short in 1000 20; do
  vvp_file=build/seq4/jasmine_seq4_model_tb_$short.vvp
  log=build/seq4/jasmine_seq4_model_tb_$short.log
  echo "short_cyc = $short"
  iverilog -g2012 -Wall -P jasmine_seq4_model_tb.SHORT_CYC=$short -o "$vvp_file" \
    rtl/jasmine_seq.sv rtl/jasmine_seq4.sv model/jasmine_channel.sv tests/seq4/jasmine_seq4_model_tb.sv
  status=0
  vvp -n "$vvp_file" +params0="$params" +params1="$params" +params2="$params" +params3="$params" \
    > "$log" 2>&1 || status=$?

  # the models print figures of their own after each pulse: only the bench's lines are passed on
  grep -E '^(FAIL|UNKNOWN|stopped after|measured pulses|checks = |failures = |unknown_outputs = )' "$log" || true
  if (( status != 0 )); then
    tail -n 5 "$log" >&2
    echo "error: vvp exited with $status" >&2
    exit 1
  fi
  for figure in checks failures unknown_outputs; do
    grep -q "^$figure = [0-9]\+$" "$log" || { echo "error: no $figure in $log" >&2; exit 1; }
  done
done
