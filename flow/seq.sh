#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"

if [ $# -ge 1 ]; then
  work=$1
elif [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR/flow
else
  work=$root/build/flow
fi
mkdir -p "$work"
work=$(cd "$work" && pwd)

fail() {
  echo "seq.sh: $*" >&2
  exit 1
}

# FLOW
# Clear this design's stages first, because make would keep results older than the RTL.
design=ihp-sg13g2/cowbiq_seq/base
rm -rf "$work"/{results,logs,reports,objects}/"$design"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  > "$work/flow.log" 2>&1 || fail "flow failed, see $work/flow.log"

results=$work/results/$design
[ -f "$results/6_final.odb" ] && [ -f "$results/6_final.spef" ] \
  || fail "no 6_final.odb or 6_final.spef in $results"

# TIMING
# One session for each corner, with the committed SDC and its derates.
libs=$FLOW_HOME/platforms/ihp-sg13g2/lib
for corner in slow fast; do
  case $corner in
    slow) lib=$libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  SEQ_LIB=$lib SEQ_ODB=$results/6_final.odb SEQ_SPEF=$results/6_final.spef \
  SEQ_SDC=$root/flow/constraint.sdc \
    openroad -no_splash -no_init -threads 1 -exit "$root/flow/sta.tcl" \
    > "$work/sta_$corner.log" 2>&1 || fail "timing at $corner failed, see $work/sta_$corner.log"
done

figures=$(python3 "$root/flow/figures.py" "$work") || fail "figures not read from $work"

echo "$figures"
