#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

params=tests/cases/model_params.txt
work=build/test_model
mkdir -p "$work"
passed=0
failed=0

check() {
  local name=$1 ok=$2
  if [ "$ok" = 1 ]; then
    passed=$((passed + 1)); echo "ok    $name"
  else
    failed=$((failed + 1)); echo "FAIL  $name"
  fi
}

figure() {
  awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$2"
}

# COMPILE
iverilog -g2012 -o "$work/tone_tb.vvp" model/cowbiq.sv model/tone_tb.sv
iverilog -g2012 -o "$work/model_tb.vvp" model/cowbiq.sv tests/model_tb.sv

# CLOSED FORM
# conv k p1 p2 / ((s - p1)(s - p2)) / (1 + s / (2 pi fp)) at s = +-j 2 pi 10 MHz, with each
# channel's own conv
read -r expect_upper expect_lower expect_q_less < <(python3 - "$params" <<'EOF'
import math, sys
values = {}
for line in open(sys.argv[1]):
    fields = line.split("#", 1)[0].split()
    if fields:
        values[fields[0]] = float(fields[1])
k = complex(values["k_re"], values["k_im"])
p1 = complex(values["p1_re"], values["p1_im"])
p2 = complex(values["p2_re"], values["p2_im"])
def gain_db(s):
    h = values["conv_i"] * k * p1 * p2 / ((s - p1) * (s - p2)) / (1 + s / (2 * math.pi * values["fp"]))
    return 20 * math.log10(abs(h))
omega = 2 * math.pi * 10e6
q_less = 20 * math.log10(values["conv_i"] / values["conv_q"])
print("%.4f %.4f %.4f" % (gain_db(1j * omega), gain_db(-1j * omega), q_less))
EOF
)
expect_upper_q=$(awk -v a="$expect_upper" -v b="$expect_q_less" 'BEGIN { printf "%.4f", a - b }')
expect_lower_q=$(awk -v a="$expect_lower" -v b="$expect_q_less" 'BEGIN { printf "%.4f", a - b }')
echo "closed form at 10 MHz: I upper $expect_upper, lower $expect_lower; Q upper $expect_upper_q, lower $expect_lower_q dB ohm"

# TONE RUNS
for sideband in 1 -1; do
  vvp -n "$work/tone_tb.vvp" +cowbiq_params="$params" +tone_hz=10e6 +sideband="$sideband" +irf=10e-6 \
    > "$work/tone_$sideband.log"
  cat "$work/tone_$sideband.log"
done
upper_i=$(figure zt_i_db "$work/tone_1.log")
upper_q=$(figure zt_q_db "$work/tone_1.log")
upper_lead=$(figure q_lead_deg "$work/tone_1.log")
lower_i=$(figure zt_i_db "$work/tone_-1.log")
lower_q=$(figure zt_q_db "$work/tone_-1.log")
lower_lead=$(figure q_lead_deg "$work/tone_-1.log")

within() {
  awk -v a="$1" -v b="$2" -v tolerance="$3" \
    'BEGIN { d = a - b; if (d < 0) d = -d; print (a != "" && b != "" && d <= tolerance) ? 1 : 0 }'
}

check "zt_i_db above the LO, $upper_i against $expect_upper" "$(within "$upper_i" "$expect_upper" 0.05)"
check "zt_q_db above the LO, $upper_q against $expect_upper_q" "$(within "$upper_q" "$expect_upper_q" 0.05)"
check "zt_i_db below the LO, $lower_i against $expect_lower" "$(within "$lower_i" "$expect_lower" 0.05)"
check "zt_q_db below the LO, $lower_q against $expect_lower_q" "$(within "$lower_q" "$expect_lower_q" 0.05)"
check "Q leads I above the LO, $upper_lead deg" "$(within "$upper_lead" 90 1)"
check "Q lags I below the LO, $lower_lead deg" "$(within "$lower_lead" -90 1)"

# The example poles are asymmetric enough that a swapped sideband misses by several tolerances.
expect_split=$(awk -v a="$expect_upper" -v b="$expect_lower" 'BEGIN { printf "%.4f", a - b }')
split=$(awk -v a="$upper_i" -v b="$lower_i" 'BEGIN { printf "%.4f", a - b }')
check "closed-form sideband split $expect_split dB is at least 0.15 dB" \
  "$(awk -v d="$expect_split" 'BEGIN { if (d < 0) d = -d; print (d >= 0.15) ? 1 : 0 }')"
check "sideband split $split dB against $expect_split" "$(within "$split" "$expect_split" 0.02)"

# KNOWN ANSWERS
# Power-down, wake-up, idd in each mode, the receive path at DC and beyond its swing, the
# test step, the comparator delay and the macro wrapper, each a line of its own.
if vvp -n "$work/model_tb.vvp" +cowbiq_params="$params" > "$work/model_tb.log" 2>&1; then
  model_tb_ran=1
else
  model_tb_ran=0
fi
sed -n 's/^ok    /ok    model_tb /p; s/^FAIL  /FAIL  model_tb /p' "$work/model_tb.log"
known_checks=$(awk '$1 == "checks" && $2 == "=" { print $3 }' "$work/model_tb.log")
known_failures=$(awk '$1 == "failures" && $2 == "=" { print $3 }' "$work/model_tb.log")
passed=$((passed + $(grep -c '^ok    ' "$work/model_tb.log" || true)))
failed=$((failed + $(grep -c '^FAIL  ' "$work/model_tb.log" || true)))
check "model_tb ran to its end with $known_checks checks" \
  "$(awk -v ran="$model_tb_ran" -v n="$known_checks" -v f="$known_failures" \
     'BEGIN { print (ran == 1 && n >= 35 && f != "") ? 1 : 0 }')"

# BAD PARAMETER FILES
# Each must stop the run with its own message, not with a later one it happens to cause.
refused() {
  local case_name=$1 file=$2 message=$3
  if vvp -n "$work/tone_tb.vvp" +cowbiq_params="$file" > "$work/$case_name.log" 2>&1; then
    echo 0
  elif grep -q "cowbiq: .*$message" "$work/$case_name.log"; then
    echo 1
  else
    echo 0
  fi
}

sed 's/^k_re .*/k_re  -72oo/' "$params" > "$work/garbled.txt"
grep -v '^fp ' "$params" > "$work/missing_name.txt"
{ cat "$params"; echo "gain 3"; } > "$work/unknown_name.txt"
{ cat "$params"; echo "vcm 0.5"; } > "$work/twice.txt"

check "missing parameter file refused" "$(refused no_file "$work/no_such_file.txt" "cannot open")"
check "garbled line refused" "$(refused garbled "$work/garbled.txt" "expected a name and a number")"
check "missing name refused" "$(refused missing_name "$work/missing_name.txt" "fp is missing")"
check "unknown name refused" "$(refused unknown_name "$work/unknown_name.txt" "unknown parameter gain")"
check "name given twice refused" "$(refused twice "$work/twice.txt" "vcm given twice")"

sed 's/^p2_re .*/p2_re  7.8791e7/' "$params" > "$work/unstable.txt"
sed 's/^edge_lo .*/edge_lo  0.36/' "$params" > "$work/edges.txt"
sed 's/^conv_q .*/conv_q  19/' "$params" > "$work/range.txt"
sed 's/^vpd .*/vpd  0.5/' "$params" > "$work/levels.txt"
sed 's/^wake_tau .*/wake_tau  nan/' "$params" > "$work/nan.txt"

check "unstable pole refused" "$(refused unstable "$work/unstable.txt" "p2_re = .* unstable pole")"
check "edges out of order refused" "$(refused edges "$work/edges.txt" "edge_lo = .* must lie below edge_hi")"
check "value out of range refused" "$(refused range "$work/range.txt" "conv_q = 19 is out of range")"
check "power-down level above vcm refused" "$(refused levels "$work/levels.txt" "vpd = .* must lie below vcm")"
check "NaN refused" "$(refused nan "$work/nan.txt" "wake_tau")"

if [ "$failed" -ne 0 ]; then
  echo "test_model: $failed of $((passed + failed)) checks FAILED"
  exit 1
fi
echo "test_model: $passed checks passed"
