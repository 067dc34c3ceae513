"""The one table of every pass/fail gate of the project and its boundary cases.

Each key is a gate registered in the code with ``udvolt.gates.gate`` (the one
function that turns the figure into a verdict).  Each case names the test that
runs the gate's own code path on a figure just inside or just past the limit,
on each side and of each kind, and the verdict the gate must give ("pass" or
"fail"); the test asserts that verdict.  tests/conftest.py fails the whole
suite when a registered gate has no row, a row names no registered gate, or a
case names a test that does not exist, and prints the table with each case's
outcome at the end of the run.
"""

# gate name -> {"limit": text, "cases": {what: (pytest node id, "pass" | "fail")}}
GATES: dict[str, dict] = {
    "kit-width": {
        "limit": "a library cell at most as many sites as the kit's hd cell of the same function",
        "cases": {"as wide as the kit's inv_1": ("tests/test_place_compact.py::test_kit_width_gate[as-wide]", "pass"),
                  "one site wider": ("tests/test_place_compact.py::test_kit_width_gate[one-site-wider]", "fail")}},
    "shifter-sites": {
        "limit": "each udvolt_lsdcvs drive at most 20 sites wide (issue 7)",
        "cases": {"20 sites": ("tests/test_unmet.py::test_shifter_sites_gate[at-ask]", "pass"),
                  "21 sites": ("tests/test_unmet.py::test_shifter_sites_gate[one-over]", "fail")}},
}
