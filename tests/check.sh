#!/usr/bin/env bash
# The project's test command: unit tests of the measurement scripts, then the sign-off run.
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

signoff_cowbiq() {
  local log=build/signoff-cowbiq.log
  mkdir -p build
  signoff run signoff/cowbiq.toml 2>&1 | tee "$log"
  local verdict
  verdict=$(tail -n 1 "$log")
  case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) return 0 ;;
    *) echo "verdict: $verdict"; return 1 ;;
  esac
}

step "measurement unit tests" python3 -m unittest discover -s tests -v
step "signoff run cowbiq" signoff_cowbiq

echo "=== pending (signoff/pending)"
cat signoff/pending
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
