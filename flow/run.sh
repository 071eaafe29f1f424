#!/usr/bin/env bash
# jasmine_seq through the stock ORFS flow, then timing at each Liberty corner
#   bash flow/run.sh [--png FILE]
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
png=
case "${1:-}" in
  "") ;;
  --png) png=${2:?--png needs a file}; png=$(realpath -m "$png") ;;
  *) echo "usage: bash flow/run.sh [--png FILE]" >&2; exit 2 ;;
esac
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

work=$root/build/flow/run
results=$work/results/ihp-sg13g2/jasmine_seq/base
reports=$work/reports/ihp-sg13g2/jasmine_seq/base
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# A fresh run each time, so that no report of an earlier one is read.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# OpenMP threads spin while they wait: on a busy machine, global placement
# of this small block took 40 s instead of under one.
export OMP_WAIT_POLICY=PASSIVE

# Flow, with its output kept out of the figures
flow_make() {
  if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
      NUM_CORES="$(nproc)" "$@" >> flow.log 2>&1; then
    tail -n 40 flow.log >&2
    echo "flow: make $* failed (log: $work/flow.log)" >&2
    exit 1
  fi
}
start=$(date +%s)
flow_make all
flow_make drc
echo "flow: $(( $(date +%s) - start )) s on $(nproc) cores" >&2

# Timing, one corner for each session
for corner in slow fast; do
  case $corner in
    slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if ! FLOW_ODB=$results/6_final.odb FLOW_SPEF=$results/6_final.spef \
      FLOW_LIB=$liberty FLOW_SDC=$root/flow/jasmine_seq.sdc \
      openroad -no_init -no_splash -exit "$root/flow/sta.tcl" > "sta_$corner.log" 2>&1; then
    tail -n 20 "sta_$corner.log" >&2
    echo "flow: timing at $corner failed (log: $work/sta_$corner.log)" >&2
    exit 1
  fi
done

if [ -n "$png" ]; then
  convert "$reports/final_all.webp.png" -resize 600x600 -colors 128 "$png"
fi

python3 "$root/tools/flow_report.py" "$work"
