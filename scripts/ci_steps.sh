#!/usr/bin/env bash
# What `make test` runs: each flow step (python -m udvolt STEP) in order with its time, then pytest,
# then one closing line "ci: N passed, N failed" counting the steps and
# the tests.  A failing step does not stop the others; the run exits non-zero.
#   usage: scripts/ci_steps.sh STEP [STEP ...] -- PYTEST_ARGS
set -uo pipefail
steps=()
while [ $# -gt 0 ] && [ "$1" != "--" ]; do steps+=("$1"); shift; done
[ "${1:-}" = "--" ] && shift
ok=0; bad=0; summary=()
t_all=$(date +%s)
for s in "${steps[@]}"; do
  t0=$(date +%s); echo "== step $s: start"
  if .venv/bin/python -m udvolt "$s"; then rc=0; ok=$((ok + 1)); else rc=$?; bad=$((bad + 1)); fi
  dt=$(( $(date +%s) - t0 )); echo "== step $s: rc=$rc, ${dt} s"
  summary+=("  $s: $([ $rc -eq 0 ] && echo ok || echo "FAILED rc=$rc") (${dt} s)")
done
log=$(mktemp)
t0=$(date +%s); echo "== step pytest: start"
.venv/bin/python -m pytest "$@" 2>&1 | tee "$log"; rc=${PIPESTATUS[0]}
dt=$(( $(date +%s) - t0 )); echo "== step pytest: rc=$rc, ${dt} s"
summary+=("  pytest: $([ $rc -eq 0 ] && echo ok || echo "FAILED rc=$rc") (${dt} s)")
last=$(grep -E '[0-9]+ (passed|failed|error)' "$log" | tail -n 1); rm -f "$log"
num() { echo "$last" | grep -oE "[0-9]+ $1" | grep -oE '^[0-9]+' || echo 0; }
tp=$(num passed); tf=$(( $(num failed) + $(num error) ))
[ $rc -ne 0 ] && [ $tf -eq 0 ] && tf=1    # pytest failed without a count (collection, no tests)
echo "== steps (total $(( $(date +%s) - t_all )) s):"
printf '%s\n' "${summary[@]}"
echo "== UNMET.md (figures not yet met):"
cat UNMET.md 2>/dev/null || echo "(no UNMET.md)"
echo "ci: $(( tp + ok )) passed, $(( tf + bad )) failed"
[ $bad -eq 0 ] && [ $rc -eq 0 ]
