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

# ROUTE VIOLATIONS
violations=$(python3 - "$work/logs/$design/5_2_route.json" <<'PY'
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))
PY
) || fail "no detailed-route violation count in $work/logs/$design/5_2_route.json"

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

figures=$(python3 - "$work" "$violations" <<'PY'
import math, re, sys
work, violations = sys.argv[1], sys.argv[2]
worst = {}
for corner in ("slow", "fast"):
    text = open(f"{work}/sta_{corner}.log").read()
    for name in ("setup_slack_ns", "hold_slack_ns"):
        found = re.findall(rf"^{name} (\S+)$", text, re.M)
        if len(found) != 1:
            sys.exit(f"{name} not found once at {corner}")
        value = float(found[0])
        # OpenSTA gives a huge slack when nothing is timed.
        if not math.isfinite(value) or abs(value) > 1e6:
            sys.exit(f"{name} at {corner} is {found[0]}, nothing was timed")
        worst[name] = min(worst.get(name, value), value)
print(f"route_violations = {violations}")
print(f"setup_slack_ns = {worst['setup_slack_ns']:.3f}")
print(f"hold_slack_ns = {worst['hold_slack_ns']:.3f}")
PY
) || fail "slack not read from $work/sta_slow.log or $work/sta_fast.log"

echo "$figures"
