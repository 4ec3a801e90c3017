#!/usr/bin/env bash
# The project's test command: unit tests of the measurement scripts, the drawn TIA channel, then the sign-off runs.
set -u
cd "$(dirname "$0")/.."
passed=0
failed=0

step() {
  local name=$1; shift
  echo "=== $name"
  if "$@"; then
    passed=$((passed + 1)); echo "=== $name: passed"
  else
    failed=$((failed + 1)); echo "=== $name: FAILED"
  fi
}

signoff_run() {
  local name=$1
  local log=build/signoff-$name.log
  mkdir -p build
  signoff run "signoff/$name.toml" 2>&1 | tee "$log"
  local verdict
  verdict=$(tail -n 1 "$log")
  case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) return 0 ;;
    *) echo "verdict: $verdict"; return 1 ;;
  esac
}

step "measurement unit tests" python3 -m unittest discover -s tests -v
step "model known answers in Icarus" bash tests/test_model.sh
step "draw and extract the TIA channel" make extract
step "signoff run tia" signoff_run tia
step "signoff run cowbiq" signoff_run cowbiq
step "time of each bench" python3 doc/bench_times.py build/signoff/tia/spec build/signoff/cowbiq/spec

echo "=== pending (signoff/pending)"
cat signoff/pending
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
