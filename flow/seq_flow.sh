#!/usr/bin/env bash
# vencol sequencer through the ORFS flow
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
cores=2
liberty=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# check tools and kit
: "${FLOW_HOME:?FLOW_HOME is not set}"
for tool in make openroad yosys klayout python3; do
  command -v "$tool" > /dev/null || { echo "seq_flow: $tool is not on PATH" >&2; exit 1; }
done
for file in "$FLOW_HOME/Makefile" /opt/signoff/sdc.tcl \
            "$liberty/sg13g2_stdcell_slow_1p08V_125C.lib" "$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib"; do
  [ -f "$file" ] || { echo "seq_flow: $file is missing" >&2; exit 1; }
done

# start from an empty work folder, since make would keep an older run's steps
rm -rf "$work"
mkdir -p "$work"

# run the stock flow from synthesis to the final report
echo "seq_flow: ORFS flow for ihp-sg13g2 on $cores cores, log in $work/flow.log"
start=$SECONDS
make_args=(-f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
           WORK_HOME="$work" NUM_CORES="$cores")
if [ -n "${PYTHON_EXE:-}" ]; then
  make_args+=(PYTHON_EXE="$PYTHON_EXE")
fi
if ! (cd "$work" && make "${make_args[@]}" finish) > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "seq_flow: the ORFS flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "seq_flow: flow done in $((SECONDS - start)) s"

results=$work/results/ihp-sg13g2/vencol_seq/base
logs=$work/logs/ihp-sg13g2/vencol_seq/base

# time each corner in its own session
timing=()
for corner in slow fast; do
  case $corner in
    slow) lib=$liberty/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  report=$work/timing_$corner.log
  echo "seq_flow: timing at $corner, report in $report"
  if ! SEQ_CORNER=$corner SEQ_LIBERTY=$lib SEQ_ODB=$results/6_final.odb \
       SEQ_SPEF=$results/6_final.spef SEQ_SDC=$root/flow/constraint.sdc \
       openroad -no_init -no_splash -threads 1 -exit "$root/flow/report.tcl" > "$report" 2>&1; then
    tail -n 20 "$report" >&2
    echo "seq_flow: timing at $corner failed" >&2
    exit 1
  fi
  timing+=("$corner=$report")
done

# read the figures
python3 "$root/flow/figures.py" --route "$logs/5_2_route.json" --timing "${timing[@]}"
