#!/usr/bin/env bash
# What `make test` runs: each flow step (python -m udvolt STEP) in order with its time, then pytest,
# then one closing line "ci: N passed, N failed" counting the steps and
# the tests.  A failing step does not stop the others; the run exits non-zero.
# Each step runs through udvolt.ledger, which records (printing nothing) its wall and CPU
# seconds, cores and exit status in $UDVOLT_BUILD-or-build/ci/steps.json, with UDVOLT_STEP
# set so its ngspice and tool runs land in ci/ledger/; pytest writes ci/pytest.xml
# (per-test seconds). udvolt.ci_cost (make ci-cost) reads them into reports/ci_cost.md.
#   usage: scripts/ci_steps.sh STEP [STEP ...] -- PYTEST_ARGS
set -uo pipefail
steps=()
while [ $# -gt 0 ] && [ "$1" != "--" ]; do steps+=("$1"); shift; done
[ "${1:-}" = "--" ] && shift
ok=0; bad=0; summary=()
ci="${UDVOLT_BUILD:-build}/ci"
rec() { .venv/bin/python -m udvolt.ledger "$@"; }
rec begin "${steps[@]}" pytest || echo "== ci record: udvolt.ledger begin failed (every step's record fails)"
t_all=$(date +%s)
for s in "${steps[@]}"; do
  t0=$(date +%s); echo "== step $s: start"
  if rec step "$s" -- .venv/bin/python -m udvolt "$s"; then rc=0; ok=$((ok + 1)); else rc=$?; bad=$((bad + 1)); fi
  dt=$(( $(date +%s) - t0 )); echo "== step $s: rc=$rc, ${dt} s"
  summary+=("  $s: $([ $rc -eq 0 ] && echo ok || echo "FAILED rc=$rc") (${dt} s)")
done
log=$(mktemp)
t0=$(date +%s); echo "== step pytest: start"
rec step pytest -- .venv/bin/python -m pytest --junitxml="$ci/pytest.xml" "$@" 2>&1 | tee "$log"; rc=${PIPESTATUS[0]}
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
