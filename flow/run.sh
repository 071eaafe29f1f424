#!/usr/bin/env bash
# A sequencer through the stock ORFS flow, then timing at each Liberty corner
#   bash flow/run.sh [--config FILE] [--work DIR] [--png FILE]
# Paths count from the project's root. The defaults run jasmine_seq (flow/config.mk) in build/flow/run.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
config=$root/flow/config.mk
work=$root/build/flow/run
png=
while (( $# > 0 )); do
  case $1 in
    --config|--work|--png) [[ -n ${2:-} ]] || { echo "flow: $1 needs a path" >&2; exit 2; } ;;
    *) echo "usage: bash flow/run.sh [--config FILE] [--work DIR] [--png FILE]" >&2; exit 2 ;;
  esac
  case $1 in
    --config) config=$(realpath -m "$2") ;;
    --work) work=$(realpath -m "$2") ;;
    --png) png=$(realpath -m "$2") ;;
  esac
  shift 2
done
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
[[ -f $config ]] || { echo "flow: no configuration $config" >&2; exit 2; }

# Each run empties its folder, so the folder must lie under build/.
case $work in
  "$root"/build/?*) ;;
  *) echo "flow: run folder $work is not under $root/build" >&2; exit 2 ;;
esac

# The design's name and constraints, as the configuration gives them to the flow
config_value() {
  local value
  value=$(make -s --no-print-directory -f "$config" --eval 'print-%: ; @echo $($*)' "print-$1") ||
    { echo "flow: cannot read $1 from $config" >&2; exit 1; }
  [[ -n $value ]] || { echo "flow: $config sets no $1" >&2; exit 1; }
  echo "$value"
}
design=$(config_value DESIGN_NICKNAME)
sdc=$(config_value SDC_FILE)

results=$work/results/ihp-sg13g2/$design/base
reports=$work/reports/ihp-sg13g2/$design/base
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
  if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" \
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
      FLOW_LIB=$liberty FLOW_SDC=$sdc \
      openroad -no_init -no_splash -exit "$root/flow/sta.tcl" > "sta_$corner.log" 2>&1; then
    tail -n 20 "sta_$corner.log" >&2
    echo "flow: timing at $corner failed (log: $work/sta_$corner.log)" >&2
    exit 1
  fi
done

if [ -n "$png" ]; then
  convert "$reports/final_all.webp.png" -resize 600x600 -colors 128 "$png"
fi

python3 "$root/tools/flow_report.py" --design "$design" "$work"
