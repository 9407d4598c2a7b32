#!/usr/bin/env bash
# Runs the tcltest suites and the whole sign-off, and closes with one count.
# The sign-off counts as one passed check for SIGNOFF PASS or OPEN (every miss
# on the pending list), and as one failed check for anything else.
set -uo pipefail
cd "$(dirname "$0")/.."
mkdir -p build
log=build/check.log
: > "$log"

tclsh tests/all.tcl 2>&1 | tee -a "$log"
tests_status=${PIPESTATUS[0]}
counts=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -n 1)
if [ -z "$counts" ]; then
    echo "check: the test suites printed no count" | tee -a "$log"
    passed=0
    failed=1
else
    passed=${counts%% passed*}
    failed=$(echo "$counts" | sed -E 's/.* ([0-9]+) failed$/\1/')
fi
[ "$tests_status" -eq 0 ] || [ "$failed" -gt 0 ] || failed=1

signoff run signoff/lna.toml 2>&1 | tee build/signoff.log
signoff_status=${PIPESTATUS[0]}
verdict=$(tail -n 1 build/signoff.log)
echo
echo "signoff pending list (signoff/pending):"
grep -v '^\s*#' signoff/pending | sed '/^\s*$/d'
echo
case "$verdict" in
    "SIGNOFF PASS"|"SIGNOFF OPEN")
        [ "$signoff_status" -eq 0 ] && passed=$((passed + 1)) || failed=$((failed + 1));;
    *)
        failed=$((failed + 1));;
esac
echo "sign-off verdict: $verdict"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
