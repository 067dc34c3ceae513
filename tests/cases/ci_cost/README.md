A recorded CI run for tests/test_ci_cost.py, in the layout scripts/ci_steps.sh and udvolt.ledger
write (run/steps.json, run/ledger/*.jsonl, run/pytest.xml), and a small catalogue (library.toml).
The figures are chosen so every sum and projection comes out in round numbers (see the tests).
