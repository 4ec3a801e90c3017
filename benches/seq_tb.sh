#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

work=${SIGNOFF_DIR:-build/seq_tb}
if [ $# -gt 0 ]; then
  params=("$@")
else
  params=(model/params/tt.txt model/params/slow.txt model/params/fast.txt)
fi

for file in "${params[@]}"; do
  if [ ! -f "$file" ]; then
    echo "seq_tb: parameter file $file is missing" >&2
    exit 1
  fi
done

# COMPILE
mkdir -p "$work"
iverilog -g2012 -s seq_tb -o "$work/seq_tb.vvp" rtl/cowbiq_seq.sv model/cowbiq.sv benches/seq_tb.sv

figure() {
  awk -v name="$1" '$1 == name && $2 == "=" && $3 ~ /^[0-9]+$/ { print $3 }' "$2"
}

# A broken run's log is shown without its figure lines, so none can be read from it.
broken() {
  grep -v -E '^[A-Za-z_]+ = ' "$1" >&2 || true
  echo "seq_tb: $2" >&2
  exit 1
}

# RUNS
# Figures are held back until every run has given both, so a broken run prints none.
total_failures=0
worst_unknown=0
index=0
for file in "${params[@]}"; do
  index=$((index + 1))
  corner=$(basename "$file" .txt)
  log="$work/run${index}_$corner.log"
  if ! vvp -n "$work/seq_tb.vvp" +cowbiq_params="$file" > "$log" 2>&1; then
    broken "$log" "the run on $file failed"
  fi
  failures=$(figure failures "$log")
  unknown=$(figure unknown_outputs "$log")
  cases=$(figure cases "$log")
  if [ "$(echo "$failures" | wc -w)" -ne 1 ] || [ "$(echo "$unknown" | wc -w)" -ne 1 ] \
     || [ "$(echo "$cases" | wc -w)" -ne 1 ] || [ "$cases" -eq 0 ]; then
    broken "$log" "the run on $file did not print failures, cases and unknown_outputs once each"
  fi
  sed -n "s/^case /$corner: case /p" "$log"
  total_failures=$((total_failures + failures))
  if [ "$unknown" -gt "$worst_unknown" ]; then worst_unknown=$unknown; fi
done

echo "failures = $total_failures"
echo "unknown_outputs = $worst_unknown"
