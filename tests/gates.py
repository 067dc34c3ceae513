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
    "shifter-enable-clamp": {
        "limit": "EN low, VDDL off, A anywhere: X within 5 % of VDDH of VSS and I(VDDH) under 5 nA",
        "cases": {"udvolt_lsdcvs_en_1 clamped, X at 4.9 % of VDDH":
                      ("tests/test_isolation.py::test_enable_clamp_boundary[x-4.9pct]", "pass"),
                  "X at 5.1 % of VDDH": ("tests/test_isolation.py::test_enable_clamp_boundary[x-5.1pct]", "fail"),
                  "I(VDDH) 4.9 nA": ("tests/test_isolation.py::test_enable_clamp_boundary[ih-4.9nA]", "pass"),
                  "I(VDDH) 5.1 nA": ("tests/test_isolation.py::test_enable_clamp_boundary[ih-5.1nA]", "fail")}},
    "shifter-enable-driven": {
        "limit": "EN low, A low and at VDDL, Liberty corners: every internal node of the extracted enabled shifter "
                 "within 10 mV of its gmin-1e-15 S voltage at gmin 1e-12 S and 1e-17 S",
        "cases": {"udvolt_lsdcvs_en_1 at tt, the node that moved most set to 9.9 mV":
                      ("tests/test_enable_driven.py::test_enable_driven_boundary[9.9mV]", "pass"),
                  "the same node at 10.1 mV": ("tests/test_enable_driven.py::test_enable_driven_boundary[10.1mV]", "fail"),
                  "the same node at -10.1 mV":
                      ("tests/test_enable_driven.py::test_enable_driven_boundary[minus-10.1mV]", "fail"),
                  "udvolt_lsdcvs_en_1 before its enable pull-ups on NL, NS, PK (extracted at bfb200c), tt, A low":
                      ("tests/test_enable_driven.py::test_floating_circuit_caught[A-low]", "fail"),
                  "the same, A at VDDL": ("tests/test_enable_driven.py::test_floating_circuit_caught[A-high]", "fail"),
                  "udvolt_lsdcvs_en_2 as extracted, ff/-40, A at VDDL":
                      ("tests/test_enable_driven.py::test_enable_low_nodes_driven[udvolt_lsdcvs_en_2-ff_n40C_1v95-A-high]",
                       "pass")}},
    "lef-matches-layout": {
        "limit": "every LEF pin RECT on drawn shapes of its layer with its label, SIZE = the cell boundary",
        "cases": {"udvolt_inv_1 as built": ("tests/test_block.py::test_lef_layout_boundary[as-built-True]", "pass"),
                  "A's RECT one grid step (5 nm) past the drawn li1":
                      ("tests/test_block.py::test_lef_layout_boundary[pin-one-grid-past-False]", "fail"),
                  "SIZE one grid step wider than the boundary":
                      ("tests/test_block.py::test_lef_layout_boundary[size-one-grid-wider-False]", "fail")}},
    "shifter-rail": {
        "limit": "X within RAIL_FRAC = 5 % of VDDH of its rail: high at or above 1.71 V, low at or below 0.09 V",
        "cases": {
            "held-high X of the extracted udvolt_lsdcvs_1 (tt) lowered to 4.9 % off VDDH":
                ("tests/test_shifter_gates.py::test_rail_level[high-0.049]", "pass"),
            "held-high X lowered to 5.1 % off VDDH":
                ("tests/test_shifter_gates.py::test_rail_level[high-0.051]", "fail"),
            "held-low X raised to 4.9 % of VDDH above 0":
                ("tests/test_shifter_gates.py::test_rail_level[low-0.049]", "pass"),
            "held-low X raised to 5.1 % of VDDH above 0":
                ("tests/test_shifter_gates.py::test_rail_level[low-0.051]", "fail"),
        }},
    "shifter-settle-time": {
        "limit": "settling after an edge (X on its rail, VDDH current within 2x final) under SETTLE_MAX_S = 5 us",
        "cases": {
            "rising edge, the real hold time-scaled to settle at 4.95 us":
                ("tests/test_shifter_gates.py::test_settling_time[rise-4.95us]", "pass"),
            "rising edge, settling at 5.05 us":
                ("tests/test_shifter_gates.py::test_settling_time[rise-5.05us]", "fail"),
            "falling edge, settling at 4.95 us":
                ("tests/test_shifter_gates.py::test_settling_time[fall-4.95us]", "pass"),
            "falling edge, settling at 5.05 us":
                ("tests/test_shifter_gates.py::test_settling_time[fall-5.05us]", "fail"),
        }},
    "shifter-settle-current": {
        "limit": "VDDH current at most SETTLE_I_FACTOR = 2 x its final value (mean of the hold's last 1 us)",
        "cases": {
            "held high, the settled current scaled to 1.9x final 20-22 us after the rise":
                ("tests/test_shifter_gates.py::test_settling_current[rise-1.9x]", "pass"),
            "held high, scaled to 2.1x final":
                ("tests/test_shifter_gates.py::test_settling_current[rise-2.1x]", "fail"),
            "held low, scaled to 1.9x final 20-22 us after the fall":
                ("tests/test_shifter_gates.py::test_settling_current[fall-1.9x]", "pass"),
            "held low, scaled to 2.1x final":
                ("tests/test_shifter_gates.py::test_settling_current[fall-2.1x]", "fail"),
        }},
    "shifter-settle-hold": {
        "limit": "settled before the last microsecond of the 50 us held step (a finite settling time)",
        "cases": {
            "held high, X off its rail until 0.3 us before the final microsecond":
                ("tests/test_shifter_gates.py::test_settling_within_hold[rise-before]", "pass"),
            "held high, X off its rail until 0.3 us into the final microsecond":
                ("tests/test_shifter_gates.py::test_settling_within_hold[rise-inside]", "fail"),
            "held low, X off its rail until 0.3 us before the final microsecond":
                ("tests/test_shifter_gates.py::test_settling_within_hold[fall-before]", "pass"),
            "held low, X off its rail until 0.3 us into the final microsecond":
                ("tests/test_shifter_gates.py::test_settling_within_hold[fall-inside]", "fail"),
        }},
    "shifter-energy": {
        "limit": "energy per transition at 100 kHz (both supplies) at most ENERGY_MAX_FJ = 400 fJ (issue 6, X1 at tt)",
        "cases": {
            "the extracted udvolt_lsdcvs_1's tt half-period energies scaled to 399.9 fJ per transition":
                ("tests/test_shifter_figures.py::test_energy_bound[399.9fJ]", "pass"),
            "scaled to 400.1 fJ per transition":
                ("tests/test_shifter_figures.py::test_energy_bound[400.1fJ]", "fail"),
        }},
    "shifter-standby": {
        "limit": "standby power of each held input state (both supplies) at most STANDBY_MAX_W = 1 nW (issue 6, X1 at tt)",
        "cases": {
            "A held high, the real hold's supply currents scaled to 0.99 nW":
                ("tests/test_shifter_figures.py::test_standby_bound[high-0.99nW]", "pass"),
            "A held high, scaled to 1.01 nW":
                ("tests/test_shifter_figures.py::test_standby_bound[high-1.01nW]", "fail"),
            "A held low, the real hold's supply currents scaled to 0.99 nW":
                ("tests/test_shifter_figures.py::test_standby_bound[low-0.99nW]", "pass"),
            "A held low, scaled to 1.01 nW":
                ("tests/test_shifter_figures.py::test_standby_bound[low-1.01nW]", "fail"),
        }},
    "shifter-edge": {
        "limit": "X's 10-90 % transition at most 1.3 x udvolt_buf_<drive>'s into the same load (issue 17)",
        "cases": {
            "rise at 1.29 x udvolt_buf_1's real rise into the fan-out (tt)":
                ("tests/test_fanout.py::test_edge_gate[1.29x-rise]", "pass"),
            "rise at 1.31 x": ("tests/test_fanout.py::test_edge_gate[1.31x-rise]", "fail"),
            "fall at 1.29 x udvolt_buf_1's real fall": ("tests/test_fanout.py::test_edge_gate[1.29x-fall]", "pass"),
            "fall at 1.31 x": ("tests/test_fanout.py::test_edge_gate[1.31x-fall]", "fail"),
            "no edge within the half period": ("tests/test_fanout.py::test_edge_gate_without_an_edge", "fail"),
        }},
    "shifter-receivers": {
        "limit": "the receivers' energy per conversion at most 10 % of the shifter's own (issue 17)",
        "cases": {
            "9.9 % of the real bench's shifter energy (tt)": ("tests/test_fanout.py::test_receivers_gate[9.9%]", "pass"),
            "10.1 %": ("tests/test_fanout.py::test_receivers_gate[10.1%]", "fail"),
        }},
    "shifter-total": {
        "limit": "shifter plus receivers at most 1.2 x the shifter's own figure before issue 17 at the corner",
        "cases": {
            **{f"{c}: 1.19 x the figure before": (f"tests/test_fanout.py::test_total_gate[1.19x-{c}]", "pass")
               for c in ("tt", "sf_m25", "fs_m25", "sf_125")},
            **{f"{c}: 1.21 x": (f"tests/test_fanout.py::test_total_gate[1.21x-{c}]", "fail")
               for c in ("tt", "sf_m25", "fs_m25", "sf_125")},
        }},
    "shifter-no-worse": {
        "limit": "a product drive's conversion, settling, standby and min VDDL at a corner at most 10 % worse than before issue 17",
        "cases": {
            "settling (the slower edge) 1.09 x": ("tests/test_fanout.py::test_no_worse_gate[settle_fall_s-1.09-pass]", "pass"),
            "settling 1.11 x": ("tests/test_fanout.py::test_no_worse_gate[settle_fall_s-1.11-fail]", "fail"),
            "the faster edge grows to 1.045 x the slower one's old time":
                ("tests/test_fanout.py::test_no_worse_gate[settle_rise_s-2.09-pass]", "pass"),
            "the faster edge grows to 1.105 x": ("tests/test_fanout.py::test_no_worse_gate[settle_rise_s-2.21-fail]", "fail"),
            "standby (the worse held state) 1.09 x": ("tests/test_fanout.py::test_no_worse_gate[standby_low_w-1.09-pass]", "pass"),
            "standby 1.11 x": ("tests/test_fanout.py::test_no_worse_gate[standby_low_w-1.11-fail]", "fail"),
            "the better held state grows to 1.095 x the worse one's": ("tests/test_fanout.py::test_no_worse_gate[standby_high_w-2.19-pass]", "pass"),
            "the better held state grows to 1.105 x": ("tests/test_fanout.py::test_no_worse_gate[standby_high_w-2.21-fail]", "fail"),
            "min VDDL 1.09 x": ("tests/test_fanout.py::test_no_worse_gate[min_vddl-1.09-pass]", "pass"),
            "min VDDL 1.11 x": ("tests/test_fanout.py::test_no_worse_gate[min_vddl-1.11-fail]", "fail"),
            "still converts": ("tests/test_fanout.py::test_no_worse_gate_conversion[converts]", "pass"),
            "no longer converts": ("tests/test_fanout.py::test_no_worse_gate_conversion[lost]", "fail"),
            "never settles after a finite time": ("tests/test_fanout.py::test_no_worse_gate_never_settles", "fail"),
        }},
    "kit-width": {
        "limit": "a library cell at most as many sites as the kit's hd cell of the same function",
        "cases": {"as wide as the kit's inv_1": ("tests/test_place_compact.py::test_kit_width_gate[as-wide]", "pass"),
                  "one site wider": ("tests/test_place_compact.py::test_kit_width_gate[one-site-wider]", "fail")}},
    "shifter-sites": {
        "limit": "each udvolt_lsdcvs drive at most 20 sites wide (issue 7)",
        "cases": {"20 sites": ("tests/test_unmet.py::test_shifter_sites_gate[at-ask]", "pass"),
                  "21 sites": ("tests/test_unmet.py::test_shifter_sites_gate[one-over]", "fail")}},
    "ci-minutes": {
        "limit": "a whole .ci/run on two cores within the specification, [ci] max_minutes_on_2_cores, characterising "
                 "every cell ([ci] max_minutes_on_2_cores_keys with the Liberty keys reused)",
        "cases": {"59.9 of 60 minutes": ("tests/test_ci_cost.py::test_ci_minutes_boundary[under]", "pass"),
                  "60.0 of 60 minutes": ("tests/test_ci_cost.py::test_ci_minutes_boundary[at]", "pass"),
                  "60.1 of 60 minutes": ("tests/test_ci_cost.py::test_ci_minutes_boundary[over]", "fail")}},
    "lib-cpu": {
        "limit": "an every-cell make lib of today's cells at the three corners at most 3200 CPU s of ngspice",
        "cases": {"3199.9 s": ("tests/test_ci_cost.py::test_lib_cpu_boundary[under]", "pass"),
                  "3200.0 s": ("tests/test_ci_cost.py::test_lib_cpu_boundary[at]", "pass"),
                  "3200.1 s": ("tests/test_ci_cost.py::test_lib_cpu_boundary[over]", "fail"),
                  "the section from a run: logic and shifter CPU per cell-corner, the ledger as recorded":
                      ("tests/test_ci_cost.py::test_liberty_cpu_section_from_a_run[as_recorded]", "pass"),
                  "the same, the ledger's lines in the reverse order":
                      ("tests/test_ci_cost.py::test_liberty_cpu_section_from_a_run[reversed]", "pass"),
                  "a run that reused the keys: no figure, never a zero":
                      ("tests/test_ci_cost.py::test_liberty_cpu_section_needs_an_every_cell_run", "fail")}},
    "liberty-committed": {
        "limit": "a freshly characterised entry within its repeatability tolerance of the committed lib/ entry "
                 "(2e-4 for logic, isolation and tie cells; 1 %, and 2.5 % for the VDDL input's capacitance, for "
                 "level shifters), relative to the larger value, to 1 % of its line's largest magnitude near zero, "
                 "or to 1 pA x 1.8 V for leakage; the cell's text identical",
        "cases": {
            **{f"{cell} tt {kind} {'above' if sign > 0 else 'below'} by {frac} x its tolerance":
               (f"tests/test_libkeys.py::test_committed_boundary[{cell}-{kind}-{'above' if sign > 0 else 'below'}-{frac}x]",
                "pass" if frac < 1 else "fail")
               for cell, kind in (("udvolt_inv_1", "cell_rise"), ("udvolt_inv_1", "fall_transition"),
                                  ("udvolt_inv_1", "rise_power"), ("udvolt_lsdcvs_1", "cell_fall"),
                                  ("udvolt_lsdcvs_1", "rise_capacitance"))
               for sign in (1, -1) for frac in (0.9, 1.1)},
            "a value near zero moved 0.9 x REPEAT_TOL of its line's floor":
                ("tests/test_libkeys.py::test_committed_floor_boundary[0.9]", "pass"),
            "a value near zero moved 1.1 x REPEAT_TOL of its line's floor":
                ("tests/test_libkeys.py::test_committed_floor_boundary[1.1]", "fail"),
            "a leakage near zero moved 0.9 x REPEAT_TOL of the leakage floor":
                ("tests/test_libkeys.py::test_committed_leakage_floor_boundary[0.9]", "pass"),
            "a leakage near zero moved 1.1 x REPEAT_TOL of the leakage floor":
                ("tests/test_libkeys.py::test_committed_leakage_floor_boundary[1.1]", "fail"),
        }},
    "libresim-entry": {
        "limit": "a Liberty entry within its kind's tolerance of the independent re-simulation (verify/libresim.py KINDS): delay 3 %, transition 5 %, internal power 10 % and input-pin power 15 % of the group's larger edge, leakage 10 % (floor 2 pW), capacitance 15 % outside the range over the other inputs' states",
        "cases": {
            f"{kind}: a real re-simulated figure (tests/cases/libresim/sims_tt_025C_1v80.json), the Liberty {frac} x the tolerance {side} it":
                (f"tests/test_libresim.py::test_entry_gate_boundary[{kind}-{side}-{frac}x]", "pass" if frac < 1 else "fail")
            for kind in ("delay", "transition", "power", "input_power", "leakage", "capacitance")
            for side in ("above", "below") for frac in (0.99, 1.01)}
        | {"udvolt_nor3_1 at tt, pin A when !B&C: the toggling Liberty (tests/cases/libresim/history_nor3_1_toggling.lib) "
           "against the re-simulation under its udvolt_history_ns (10 ns)":
               ("tests/test_libresim.py::test_toggling_liberty_agrees_under_history_and_fails_from_dc", "pass"),
           "the same cell, the committed figures (from DC) against the re-simulation under 10 ns of history: "
           "fall_power 0.00475 pJ against 0.00183":
               ("tests/test_libresim.py::test_from_dc_liberty_fails_under_history", "fail"),
           "the same fall simulated from DC against under history, each slew: apart by more than 15 % of the pair":
               ("tests/test_libresim.py::test_history_moves_the_held_input_energy_past_its_tolerance[min]", "fail")}},
    "liberty-energy-settled": {
        "limit": "every edge's energy: what the supplies deliver over its span's fifth before the last beyond what they deliver over the last is at most 0.2 % of the edge's energy, or 6e-17 J (at the window's trial points: half of that, SETTLE_PROBE_MARGIN); the from-DC edges of a pin at rest are reported, not judged",
        "cases": {
            "tail 0.99 x the limit": ("tests/test_liberty_settle.py::test_edge_settled_boundary[tail_0.99x_limit]", "pass"),
            "tail 1.01 x the limit": ("tests/test_liberty_settle.py::test_edge_settled_boundary[tail_1.01x_limit]", "fail"),
            "negative tail 0.99 x the limit": ("tests/test_liberty_settle.py::test_edge_settled_boundary[negative_tail_0.99x]", "pass"),
            "negative tail 1.01 x the limit": ("tests/test_liberty_settle.py::test_edge_settled_boundary[negative_tail_1.01x]", "fail"),
            "an edge of nearly no energy, tail 0.99 x the floor": ("tests/test_liberty_settle.py::test_edge_settled_floor[floor_0.99x]", "pass"),
            "an edge of nearly no energy, tail 1.01 x the floor": ("tests/test_liberty_settle.py::test_edge_settled_floor[floor_1.01x]", "fail"),
            "udvolt_inv_1's 49 table instances at tt as simulated": ("tests/test_liberty_settle.py::test_table_run_settled_as_simulated", "pass"),
            "one of 49 (rising output, largest slew and load) just past, the rest as simulated":
                ("tests/test_liberty_settle.py::test_one_unsettled_instance_fails_the_table[er]", "fail"),
            "one of 49 (falling output) just past, the rest as simulated":
                ("tests/test_liberty_settle.py::test_one_unsettled_instance_fails_the_table[ef]", "fail"),
            **{f"{cell}'s window trial at tt, {n}'s tail {frac} x SETTLE_PROBE_MARGIN x its limit, the rest as simulated":
               (f"tests/test_liberty_settle.py::test_window_problem_energy_tail[{n}-{frac}x]", "pass" if frac < 1 else "fail")
               for cell, n in (("udvolt_inv_1", "er_a0_6_6"), ("udvolt_inv_1", "ef_a0_0_0"), ("udvolt_nand2_1", "ef_a1_0_6"),
                               ("udvolt_nand2_1", "eir_i0_6"), ("udvolt_nand2_1", "eif_i1_0"))
               for frac in (0.99, 1.01)},
            **{f"udvolt_nand2_1's tables session at tt, held-pin edge {n}'s tail {frac} x its limit, the rest as simulated":
               (f"tests/test_liberty_settle.py::test_one_unsettled_input_power_edge_fails_the_cell[{n}-{frac}x]",
                "pass" if frac < 1 else "fail")
               for n in ("eir_i0_6", "eif_i1_0", "eir_i1_0", "eif_i0_6") for frac in (0.99, 1.01)},
        }},
    "liberty-leakage-gmin": {
        "limit": "each input state's leakage at gmin 1e-21 S within 1 % of that at 1e-19 S, or 1e-15 W",
        "cases": {
            "0.99 % above at the lower gmin": ("tests/test_liberty_settle.py::test_gmin_check_boundary[above_0.99pct]", "pass"),
            "1.01 % above": ("tests/test_liberty_settle.py::test_gmin_check_boundary[above_1.01pct]", "fail"),
            "0.99 % below": ("tests/test_liberty_settle.py::test_gmin_check_boundary[below_0.99pct]", "pass"),
            "1.01 % below": ("tests/test_liberty_settle.py::test_gmin_check_boundary[below_1.01pct]", "fail"),
            "0.99 x the floor": ("tests/test_liberty_settle.py::test_gmin_check_floor[floor_0.99x]", "pass"),
            "1.01 x the floor": ("tests/test_liberty_settle.py::test_gmin_check_floor[floor_1.01x]", "fail"),
            "udvolt_inv_1's two states at tt as simulated": ("tests/test_liberty_settle.py::test_static_run_leakage_rests_on_the_devices", "pass"),
            "state !A 1.01 % off, A as simulated": ("tests/test_liberty_settle.py::test_one_state_moved_by_gmin_fails[0]", "fail"),
            "state A 1.01 % off, !A as simulated": ("tests/test_liberty_settle.py::test_one_state_moved_by_gmin_fails[1]", "fail"),
        }},
    "liberty-max-capacitance": {
        "limit": "every rise_transition and fall_transition of an output pin, at every input slew, at most max_transition (1.5 ns) at every load up to its max_capacitance",
        "cases": {
            "one row of seven at 1.4999 ns at max_capacitance": ("tests/test_liberty_settle.py::test_max_capacitance_lint_boundary[1.4999ns]", "pass"),
            "one row of seven at 1.5001 ns at max_capacitance, the others fast": ("tests/test_liberty_settle.py::test_max_capacitance_lint_boundary[1.5001ns]", "fail"),
            "max_capacitance written where the slow group crosses, either group first":
                ("tests/test_liberty_settle.py::test_max_capacitance_is_the_first_crossing_in_either_order[slow_first]", "pass"),
            "between table loads: 1.4992 ns passes, 1.5008 ns fails": ("tests/test_liberty_settle.py::test_max_capacitance_lint_between_loads", "fail"),
        }},
    "liberty-power-sign": {
        "limit": "rise_power + fall_power of one arc (an output's internal_power group) or one input pin's internal_power "
                 "group at least the specification, [liberty] power_pair_floor_pj (0 pJ) at every table point; one edge "
                 "alone may be below zero; a pair that cannot be summed fails",
        "cases": {
            "a 7 x 7 pair, rise_power the kit's nand2_1 A -0.0039 pJ everywhere, the sum 1e-7 pJ below the floor at one point":
                ("tests/test_liberty_settle.py::test_power_pair_boundary[sum_minus_1e-7pJ]", "fail"),
            "the same, the sum at the floor (0 pJ)": ("tests/test_liberty_settle.py::test_power_pair_boundary[sum_0]", "pass"),
            "the same, the sum 1e-7 pJ above the floor":
                ("tests/test_liberty_settle.py::test_power_pair_boundary[sum_plus_1e-7pJ]", "pass"),
            "every pair of the committed tt Liberty (lib/udvolt__tt_025C_1v80.lib), outputs' and input pins'":
                ("tests/test_liberty_settle.py::test_committed_library_pairs_at_or_above_the_floor", "pass"),
            **{f"the committed tt Liberty with one {where} pair ({grp}) at one point {what}, every other pair as committed":
               (f"tests/test_liberty_settle.py::test_one_pair_planted_in_the_library[{pid}-{where}]", verdict)
               for where, grp in (("input", "udvolt_nand2_1 pin A when !B"), ("output", "udvolt_inv_1 A->Y"))
               for pid, what, verdict in (("sum_minus_1e-7pJ", "1e-7 pJ below the floor", "fail"),
                                          ("sum_0", "at the floor", "pass"),
                                          ("sum_plus_1e-7pJ", "1e-7 pJ above the floor", "pass"))},
            **{f"the committed tt Liberty with one {where} pair's fall_power {what}":
               (f"tests/test_liberty_settle.py::test_garbled_or_missing_table_of_a_pair_fails[{where}-{damage}]", "fail")
               for where in ("input", "output")
               for damage, what in (("fall_power_missing", "table missing"), ("value_garbled", "with one value garbled"),
                                    ("value_short", "one value short"))},
            **{f"a pair that cannot be summed: {what}":
               (f"tests/test_liberty_settle.py::test_power_pair_unreadable_fails[{case}]", "fail")
               for case, what in (("no_rise", "no rise_power"), ("no_fall", "no fall_power"),
                                  ("one_value_short", "one value short"), ("another_shape", "tables of two shapes"),
                                  ("empty", "no values"), ("nan", "a value not a number"))},
        }},
    "liberty-history": {
        "limit": "every Liberty cell with an input pin states udvolt_history_ns, a positive finite number (ns), declared "
                 "once at library level by define (udvolt_history_ns, cell, float)",
        "cases": {
            **{f"udvolt_nor3_1 (tests/cases/libresim/history_nor3_1_from_dc.lib) with udvolt_history_ns : {v or '(empty)'}":
               (f"tests/test_libresim.py::test_history_attribute_value[{v or 'empty'}]", "pass" if ok else "fail")
               for v, ok in (("10", True), ("1e-06", True), ("0", False), ("-1e-06", False), ("1o", False),
                             ("nan", False), ("", False))},
            "the same cell without udvolt_history_ns": ("tests/test_libresim.py::test_missing_history_fails_naming_the_cell",
                                                        "fail"),
            "the same library without its define": ("tests/test_libresim.py::test_missing_define_fails", "fail"),
        }},
    "liberty-step": {
        "limit": "every Liberty entry with every time step halved within 1 % of the entry at full step (near zero: of 1 % of its line's largest magnitude)",
        "cases": {
            "0.99 % up": ("tests/test_liberty_step.py::test_step_gate_boundary[up_0.99pct]", "pass"),
            "1.01 % up": ("tests/test_liberty_step.py::test_step_gate_boundary[up_1.01pct]", "fail"),
            "0.99 % down": ("tests/test_liberty_step.py::test_step_gate_boundary[down_0.99pct]", "pass"),
            "1.01 % down": ("tests/test_liberty_step.py::test_step_gate_boundary[down_1.01pct]", "fail"),
            "near zero: within and past the line's floor": ("tests/test_liberty_step.py::test_step_gate_floor", "fail"),
            "udvolt_inv_1 at tt, every entry, full against half step": ("tests/test_liberty_step.py::test_halved_step_moves_inv_1_by_under_1pct", "pass"),
        }},
    "liberty-output-on-rails": {
        "limit": "every table instance's output ends its run to high at or above 95 % of VDDH and its run to low at or below 5 % of VDDH (LEVEL_TOL)",
        "cases": {
            "udvolt_inv_1 table instance, high level 4.9 % of VDDH off its rail":
                ("tests/test_liberty_gates.py::test_table_levels_boundary[high-4.9pct]", "pass"),
            "udvolt_inv_1 table instance, high level 5.1 % of VDDH off its rail":
                ("tests/test_liberty_gates.py::test_table_levels_boundary[high-5.1pct]", "fail"),
            "udvolt_inv_1 table instance, low level 4.9 % of VDDH off its rail":
                ("tests/test_liberty_gates.py::test_table_levels_boundary[low-4.9pct]", "pass"),
            "udvolt_inv_1 table instance, low level 5.1 % of VDDH off its rail":
                ("tests/test_liberty_gates.py::test_table_levels_boundary[low-5.1pct]", "fail"),
            **{f"udvolt_lsdcvs_1 window trial at tt (A at VDDL 0.4 V), X {level} {pct} % of VDDH off its rail at the largest "
               f"slew and load, the other points as simulated":
               (f"tests/test_liberty_gates.py::test_window_trial_levels_boundary[{level}-{pct}pct]",
                "pass" if pct < 5 else "fail")
               for level in ("high", "low") for pct in (4.9, 5.1)},
            **{f"udvolt_inv_1 window trial at tt, Y {level} {pct} % of VDDH off its rail, the other points as simulated":
               (f"tests/test_liberty_settle.py::test_window_problem_output_off_its_rail[{level}-{pct}pct]",
                "pass" if pct < 5 else "fail")
               for level in ("high", "low") for pct in (4.9, 5.1)},
        }},
    "pin-capacitance": {
        "limit": "an input pin's capacitance (and its rise and fall values) above 0.5 fF, and under 20 fF (a VDDH-domain input) or 50 fF (a VDDL-domain data input: a shifter's A)",
        "cases": {
            "udvolt_inv_1 A (logic pin, 20 fF) capacitance 0.505 fF (1 % above the lower bound)":
                ("tests/test_liberty_gates.py::test_pin_capacitance_boundary[udvolt_inv_1-A-lower_inside]", "pass"),
            "udvolt_inv_1 A (logic pin, 20 fF) capacitance 0.495 fF (1 % under the lower bound)":
                ("tests/test_liberty_gates.py::test_pin_capacitance_boundary[udvolt_inv_1-A-lower_past]", "fail"),
            "udvolt_inv_1 A (logic pin, 20 fF) capacitance 0 fF":
                ("tests/test_liberty_gates.py::test_pin_capacitance_boundary[udvolt_inv_1-A-zero]", "fail"),
            "udvolt_inv_1 A (logic pin, 20 fF) capacitance -0.5 fF":
                ("tests/test_liberty_gates.py::test_pin_capacitance_boundary[udvolt_inv_1-A-negative]", "fail"),
            "udvolt_inv_1 A (logic pin, 20 fF) capacitance 1 % under the upper bound":
                ("tests/test_liberty_gates.py::test_pin_capacitance_boundary[udvolt_inv_1-A-upper_inside]", "pass"),
            "udvolt_inv_1 A (logic pin, 20 fF) capacitance 1 % over the upper bound":
                ("tests/test_liberty_gates.py::test_pin_capacitance_boundary[udvolt_inv_1-A-upper_past]", "fail"),
            "udvolt_lsdcvs_1 A (shifter's VDDL A, 50 fF) capacitance 0.505 fF (1 % above the lower bound)":
                ("tests/test_liberty_gates.py::test_pin_capacitance_boundary[udvolt_lsdcvs_1-A-lower_inside]", "pass"),
            "udvolt_lsdcvs_1 A (shifter's VDDL A, 50 fF) capacitance 0.495 fF (1 % under the lower bound)":
                ("tests/test_liberty_gates.py::test_pin_capacitance_boundary[udvolt_lsdcvs_1-A-lower_past]", "fail"),
            "udvolt_lsdcvs_1 A (shifter's VDDL A, 50 fF) capacitance 0 fF":
                ("tests/test_liberty_gates.py::test_pin_capacitance_boundary[udvolt_lsdcvs_1-A-zero]", "fail"),
            "udvolt_lsdcvs_1 A (shifter's VDDL A, 50 fF) capacitance -0.5 fF":
                ("tests/test_liberty_gates.py::test_pin_capacitance_boundary[udvolt_lsdcvs_1-A-negative]", "fail"),
            "udvolt_lsdcvs_1 A (shifter's VDDL A, 50 fF) capacitance 1 % under the upper bound":
                ("tests/test_liberty_gates.py::test_pin_capacitance_boundary[udvolt_lsdcvs_1-A-upper_inside]", "pass"),
            "udvolt_lsdcvs_1 A (shifter's VDDL A, 50 fF) capacitance 1 % over the upper bound":
                ("tests/test_liberty_gates.py::test_pin_capacitance_boundary[udvolt_lsdcvs_1-A-upper_past]", "fail"),
            "udvolt_lsdcvs_en_1 EN (shifter's VDDH EN, 20 fF) capacitance 1 % under the upper bound":
                ("tests/test_liberty_gates.py::test_pin_capacitance_boundary[udvolt_lsdcvs_en_1-EN-upper_inside]", "pass"),
            "udvolt_lsdcvs_en_1 EN (shifter's VDDH EN, 20 fF) capacitance 1 % over the upper bound":
                ("tests/test_liberty_gates.py::test_pin_capacitance_boundary[udvolt_lsdcvs_en_1-EN-upper_past]", "fail"),
            "udvolt_inv_1 A rise_capacitance 1 % over 20 fF":
                ("tests/test_liberty_gates.py::test_pin_capacitance_boundary[udvolt_inv_1-A-rise_capacitance-upper_past]", "fail"),
            "udvolt_inv_1 A fall_capacitance 1 % over 20 fF":
                ("tests/test_liberty_gates.py::test_pin_capacitance_boundary[udvolt_inv_1-A-fall_capacitance-upper_past]", "fail"),
        }},
    "liberty-table-size": {
        "limit": "a table's values exactly as many rows and columns as its indices (its own or its template's) give: one value short or over fails",
        "cases": {
            "cell_fall 7 x 7 as written":
                ("tests/test_liberty_gates.py::test_table_size_boundary[as_written]", "pass"),
            "one value short":
                ("tests/test_liberty_gates.py::test_table_size_boundary[value_short]", "fail"),
            "one value over":
                ("tests/test_liberty_gates.py::test_table_size_boundary[value_over]", "fail"),
            "one row short":
                ("tests/test_liberty_gates.py::test_table_size_boundary[row_short]", "fail"),
            "one row over":
                ("tests/test_liberty_gates.py::test_table_size_boundary[row_over]", "fail"),
        }},
    "opensta-clean": {
        "limit": "OpenSTA exits 0, prints no line naming a warning or an error (not one) and reports a timed path",
        "cases": {
            "committed tt Liberty: no warning, no error":
                ("tests/test_liberty_gates.py::test_opensta_liberty_warning[committed]", "pass"),
            "timing_sense misspelled (lint clean): one OpenSTA warning":
                ("tests/test_liberty_gates.py::test_opensta_liberty_warning[timing_sense_misspelled]", "fail"),
            "index_1 not increasing (lint clean): one OpenSTA warning":
                ("tests/test_liberty_gates.py::test_opensta_liberty_warning[index_not_increasing]", "fail"),
            "the clean run's output as run":
                ("tests/test_liberty_gates.py::test_opensta_verdict[as_run]", "pass"),
            "the clean run's output with one Error line":
                ("tests/test_liberty_gates.py::test_opensta_verdict[one_error_line]", "fail"),
            "the clean run's output, exit status 1":
                ("tests/test_liberty_gates.py::test_opensta_verdict[exit_status_1]", "fail"),
            "the clean run's output without a timed path":
                ("tests/test_liberty_gates.py::test_opensta_verdict[no_path_reported]", "fail"),
        }},
    "tie-output-level": {
        "limit": "a tie cell's DC output within 5 % of VDDH (TIE_RAIL_FRAC) of the rail its model gives",
        "cases": {
            "udvolt_tiehi tt_025C_1v80 level 4.9 % of VDDH toward the other rail":
                ("tests/test_liberty_gates.py::test_tie_level_boundary[udvolt_tiehi-tt_025C_1v80-inside_rails-4.9pct]", "pass"),
            "udvolt_tiehi tt_025C_1v80 level 5.1 % of VDDH toward the other rail":
                ("tests/test_liberty_gates.py::test_tie_level_boundary[udvolt_tiehi-tt_025C_1v80-inside_rails-5.1pct]", "fail"),
            "udvolt_tiehi tt_025C_1v80 level 4.9 % of VDDH beyond its rail":
                ("tests/test_liberty_gates.py::test_tie_level_boundary[udvolt_tiehi-tt_025C_1v80-beyond_rail-4.9pct]", "pass"),
            "udvolt_tiehi tt_025C_1v80 level 5.1 % of VDDH beyond its rail":
                ("tests/test_liberty_gates.py::test_tie_level_boundary[udvolt_tiehi-tt_025C_1v80-beyond_rail-5.1pct]", "fail"),
            "udvolt_tiehi ss_100C_1v60 level 4.9 % of VDDH toward the other rail":
                ("tests/test_liberty_gates.py::test_tie_level_boundary[udvolt_tiehi-ss_100C_1v60-inside_rails-4.9pct]", "pass"),
            "udvolt_tiehi ss_100C_1v60 level 5.1 % of VDDH toward the other rail":
                ("tests/test_liberty_gates.py::test_tie_level_boundary[udvolt_tiehi-ss_100C_1v60-inside_rails-5.1pct]", "fail"),
            "udvolt_tiehi ss_100C_1v60 level 4.9 % of VDDH beyond its rail":
                ("tests/test_liberty_gates.py::test_tie_level_boundary[udvolt_tiehi-ss_100C_1v60-beyond_rail-4.9pct]", "pass"),
            "udvolt_tiehi ss_100C_1v60 level 5.1 % of VDDH beyond its rail":
                ("tests/test_liberty_gates.py::test_tie_level_boundary[udvolt_tiehi-ss_100C_1v60-beyond_rail-5.1pct]", "fail"),
            "udvolt_tielo tt_025C_1v80 level 4.9 % of VDDH toward the other rail":
                ("tests/test_liberty_gates.py::test_tie_level_boundary[udvolt_tielo-tt_025C_1v80-inside_rails-4.9pct]", "pass"),
            "udvolt_tielo tt_025C_1v80 level 5.1 % of VDDH toward the other rail":
                ("tests/test_liberty_gates.py::test_tie_level_boundary[udvolt_tielo-tt_025C_1v80-inside_rails-5.1pct]", "fail"),
            "udvolt_tielo tt_025C_1v80 level 4.9 % of VDDH beyond its rail":
                ("tests/test_liberty_gates.py::test_tie_level_boundary[udvolt_tielo-tt_025C_1v80-beyond_rail-4.9pct]", "pass"),
            "udvolt_tielo tt_025C_1v80 level 5.1 % of VDDH beyond its rail":
                ("tests/test_liberty_gates.py::test_tie_level_boundary[udvolt_tielo-tt_025C_1v80-beyond_rail-5.1pct]", "fail"),
            "udvolt_tielo ss_100C_1v60 level 4.9 % of VDDH toward the other rail":
                ("tests/test_liberty_gates.py::test_tie_level_boundary[udvolt_tielo-ss_100C_1v60-inside_rails-4.9pct]", "pass"),
            "udvolt_tielo ss_100C_1v60 level 5.1 % of VDDH toward the other rail":
                ("tests/test_liberty_gates.py::test_tie_level_boundary[udvolt_tielo-ss_100C_1v60-inside_rails-5.1pct]", "fail"),
            "udvolt_tielo ss_100C_1v60 level 4.9 % of VDDH beyond its rail":
                ("tests/test_liberty_gates.py::test_tie_level_boundary[udvolt_tielo-ss_100C_1v60-beyond_rail-4.9pct]", "pass"),
            "udvolt_tielo ss_100C_1v60 level 5.1 % of VDDH beyond its rail":
                ("tests/test_liberty_gates.py::test_tie_level_boundary[udvolt_tielo-ss_100C_1v60-beyond_rail-5.1pct]", "fail"),
        }},
    "logic-level": {
        "limit": "an output expected 1 ends its vector above 90 % of VDDH, one expected 0 below 10 % (HIGH_FRAC, LOW_FRAC; between them it reads X and fails)",
        "cases": {
            "inverter tt_025C_1v80 high output at 90.1 % of VDDH":
                ("tests/test_liberty_gates.py::test_logic_level_boundary[tt_025C_1v80-high-inside]", "pass"),
            "inverter tt_025C_1v80 high output at 89.9 % of VDDH":
                ("tests/test_liberty_gates.py::test_logic_level_boundary[tt_025C_1v80-high-past]", "fail"),
            "inverter tt_025C_1v80 low output at 9.9 % of VDDH":
                ("tests/test_liberty_gates.py::test_logic_level_boundary[tt_025C_1v80-low-inside]", "pass"),
            "inverter tt_025C_1v80 low output at 10.1 % of VDDH":
                ("tests/test_liberty_gates.py::test_logic_level_boundary[tt_025C_1v80-low-past]", "fail"),
            "inverter ss_100C_1v60 high output at 90.1 % of VDDH":
                ("tests/test_liberty_gates.py::test_logic_level_boundary[ss_100C_1v60-high-inside]", "pass"),
            "inverter ss_100C_1v60 high output at 89.9 % of VDDH":
                ("tests/test_liberty_gates.py::test_logic_level_boundary[ss_100C_1v60-high-past]", "fail"),
            "inverter ss_100C_1v60 low output at 9.9 % of VDDH":
                ("tests/test_liberty_gates.py::test_logic_level_boundary[ss_100C_1v60-low-inside]", "pass"),
            "inverter ss_100C_1v60 low output at 10.1 % of VDDH":
                ("tests/test_liberty_gates.py::test_logic_level_boundary[ss_100C_1v60-low-past]", "fail"),
        }},
    "tap-fill-no-short": {
        "limit": "a tap or fill cell holds no device and draws under 1 pA from VDDH at DC (TAP_FILL_MAX_CURRENT_A), either direction",
        "cases": {
            "tap as simulated (0 devices, 0 A)":
                ("tests/test_liberty_gates.py::test_tap_fill_boundary[as_simulated]", "pass"),
            "tap current +0.99 pA":
                ("tests/test_liberty_gates.py::test_tap_fill_boundary[plus_0.99pA]", "pass"),
            "tap current +1.01 pA":
                ("tests/test_liberty_gates.py::test_tap_fill_boundary[plus_1.01pA]", "fail"),
            "tap current -0.99 pA":
                ("tests/test_liberty_gates.py::test_tap_fill_boundary[minus_0.99pA]", "pass"),
            "tap current -1.01 pA":
                ("tests/test_liberty_gates.py::test_tap_fill_boundary[minus_1.01pA]", "fail"),
            "tap with one device":
                ("tests/test_liberty_gates.py::test_tap_fill_boundary[one_device]", "fail"),
        }},
    # the clocked bench of the sequential cells (issue 18, characterise/sequential.py): the extracted
    # udvolt_dlxtp_1's real waveform at tt, shifted in level or time, judged again by the bench
    "seq-level": {
        "limit": "Q at the end of every interval (LEVEL_BEFORE_PS before the next input edge) within 5 % of VDDH "
                 "(LEVEL_FRAC) of the rail the Verilog model gives, on either side of it",
        "cases": {
            f"held {'high' if hi else 'low'}, Q ending {pct} % of VDDH {side} its rail": (
                f"tests/test_sequential.py::test_level_boundary[{'high' if hi else 'low'}-{key}-{pct}pct]", verdict)
            for hi in (True, False)
            for key, side in (("toward", "toward the other rail from"), ("beyond", "beyond"))
            for pct, verdict in (("4.9", "pass"), ("5.1", "fail"))}},
    "seq-hold": {
        "limit": "in every interval where the Verilog model holds Q (an input edge that does not capture), Q within "
                 "10 % of VDDH (GLITCH_FRAC) of its rail at every time point (SAMPLE_PS apart at most): no glitch "
                 "up or down",
        "cases": {
            f"held {held}, D toggling, Q's farthest point {pct} % of VDDH {way}": (
                f"tests/test_sequential.py::test_hold_boundary[held-{held}-glitch-{glitch}-{pct}pct]", verdict)
            for held, glitch, way in (("low", "up", "above VSS (glitch up)"), ("high", "down", "below VDDH (glitch down)"),
                                      ("low", "down", "below VSS"), ("high", "up", "above VDDH"))
            for pct, verdict in (("9.9", "pass"), ("10.1", "fail"))}},
    "seq-capture": {
        "limit": "after every input edge at which the Verilog model changes Q, Q within 5 % of VDDH of its new rail "
                 "within CAPTURE_NS = 2 ns of the edge and from then to the end of the interval, rising and falling",
        "cases": {
            f"Q {edge} at a GATE rising edge, moved to settle {ns} ns after it": (
                f"tests/test_sequential.py::test_capture_boundary[{edge}-{ns}ns]", verdict)
            for edge in ("rise", "fall") for ns, verdict in (("1.99", "pass"), ("2.01", "fail"))}},
    "seq-coverage": {
        "limit": "the clocked bench's stimulus, against the cell's Verilog model: D = 0 and D = 1 at rising and at "
                 "falling clock edges, Q captured rising and falling at clock edges, Q held at 0 and at 1 while D "
                 "toggles, and at least 2 D toggles (MIN_TOGGLES) in every phase of the clock after its first edge",
        "cases": {
            **{f"the latch's real coverage, {key} set to {n}": (
                f"tests/test_sequential.py::test_coverage_boundary[{key}-{n}]", "pass" if n else "fail")
               for key in ("rise_d0", "rise_d1", "fall_d0", "fall_d1", "capture_up", "capture_down",
                           "clock_capture_up", "clock_capture_down", "hold_q0_toggles", "hold_q1_toggles")
               for n in (1, 0)},
            "the latch's real coverage, 2 D toggles in its thinnest clock phase":
                ("tests/test_sequential.py::test_coverage_boundary[min_phase_toggles-2]", "pass"),
            "1 D toggle in its thinnest clock phase":
                ("tests/test_sequential.py::test_coverage_boundary[min_phase_toggles-1]", "fail"),
            "the stimulus without its last edge (its last phase one D toggle), through iverilog":
                ("tests/test_sequential.py::test_a_phase_with_one_toggle_is_not_exercised", "fail"),
        }},
    "block-setup-slack": {
        "limit": "worst setup slack >= the spec's slack.setup_min at each spec corner whose checks hold setup, compared at OpenSTA's 0.1 ps",
        "cases": {
            "tt_025C_1v80 STA log, worst setup slack set to the spec's minimum":
                ("tests/test_block.py::test_setup_slack_boundary[tt_025C_1v80-at-minimum]", "pass"),
            "tt_025C_1v80 STA log, worst setup slack 1 ps under the spec's minimum":
                ("tests/test_block.py::test_setup_slack_boundary[tt_025C_1v80-1ps-under]", "fail"),
            "ss_100C_1v60 STA log, worst setup slack set to the spec's minimum":
                ("tests/test_block.py::test_setup_slack_boundary[ss_100C_1v60-at-minimum]", "pass"),
            "ss_100C_1v60 STA log, worst setup slack 1 ps under the spec's minimum":
                ("tests/test_block.py::test_setup_slack_boundary[ss_100C_1v60-1ps-under]", "fail"),
        }},
    "block-hold-slack": {
        "limit": "worst hold slack >= the spec's slack.hold_min at each spec corner whose checks hold hold, compared at OpenSTA's 0.1 ps",
        "cases": {
            "tt_025C_1v80 STA log, worst hold slack set to the spec's minimum":
                ("tests/test_block.py::test_hold_slack_boundary[tt_025C_1v80-at-minimum]", "pass"),
            "tt_025C_1v80 STA log, worst hold slack 1 ps under the spec's minimum":
                ("tests/test_block.py::test_hold_slack_boundary[tt_025C_1v80-1ps-under]", "fail"),
            "ff_n40C_1v95 STA log, worst hold slack set to the spec's minimum":
                ("tests/test_block.py::test_hold_slack_boundary[ff_n40C_1v95-at-minimum]", "pass"),
            "ff_n40C_1v95 STA log, worst hold slack 1 ps under the spec's minimum":
                ("tests/test_block.py::test_hold_slack_boundary[ff_n40C_1v95-1ps-under]", "fail"),
        }},
    "block-sta-clean": {
        "limit": "no Warning or Error line from OpenSTA or OpenRCX at any corner, and every driver annotated with the corner's parasitics",
        "cases": {
            "every corner's STA log with its Warning/Error lines taken out":
                ("tests/test_block.py::test_sta_warning_boundary[none]", "pass"),
            "the same with one Warning line (the run's own) back in one corner's log":
                ("tests/test_block.py::test_sta_warning_boundary[one-warning]", "fail"),
            "the same with one Error line in one corner's log":
                ("tests/test_block.py::test_sta_warning_boundary[one-error]", "fail"),
            "the same with one driver partially unannotated (report_parasitic_annotation)":
                ("tests/test_block.py::test_sta_warning_boundary[driver-without-parasitics]", "fail"),
        }},
    "block-design-limits": {
        "limit": "no max_transition / max_capacitance / max_fanout violation at any corner other than the ones UNMET.md lists (its block- rows)",
        "cases": {
            "every corner's STA log as run (its violations are UNMET.md's block- rows)":
                ("tests/test_block.py::test_design_limits_boundary[as-run]", "pass"),
            "plus a logic cell's output 0.1 ps over max_transition":
                ("tests/test_block.py::test_design_limits_boundary[logic-output-max-transition]", "fail"),
            "plus a shifter output over its Liberty max_capacitance":
                ("tests/test_block.py::test_design_limits_boundary[shifter-max-capacitance]", "fail"),
            "plus a shifter's max_transition at a corner UNMET.md does not list for it":
                ("tests/test_block.py::test_design_limits_boundary[shifter-another-corner]", "fail"),
        }},
    "block-utilisation": {
        "limit": "cells incl. taps / core area within 70 % +- 0.5 % inclusive (69.50 % .. 70.50 %), compared at the flow log's 0.01 %",
        "cases": {
            "flow log's utilisation set to 69.49 %":
                ("tests/test_block.py::test_utilisation_boundary[69.49]", "fail"),
            "set to 69.50 %":
                ("tests/test_block.py::test_utilisation_boundary[69.50]", "pass"),
            "set to 69.51 %":
                ("tests/test_block.py::test_utilisation_boundary[69.51]", "pass"),
            "set to 70.49 %":
                ("tests/test_block.py::test_utilisation_boundary[70.49]", "pass"),
            "set to 70.50 %":
                ("tests/test_block.py::test_utilisation_boundary[70.50]", "pass"),
            "set to 70.51 %":
                ("tests/test_block.py::test_utilisation_boundary[70.51]", "fail"),
        }},
    "block-drt": {
        "limit": "detailed route: 0 violations after its last iteration",
        "cases": {
            "flow log's last DRT count as run, 0":
                ("tests/test_block.py::test_drt_boundary[0-violations]", "pass"),
            "flow log's last DRT count set to 1":
                ("tests/test_block.py::test_drt_boundary[1-violation]", "fail"),
        }},
    "block-drc": {
        "limit": "Magic drc(full) and KLayout sky130A_mr.drc (feol, beol, offgrid): 0 each on the merged GDS",
        "cases": {
            "the routed block's record, 0 and 0":
                ("tests/test_block.py::test_drc_boundary[clean]", "pass"),
            "one Magic error":
                ("tests/test_block.py::test_drc_boundary[magic-1]", "fail"),
            "one KLayout error":
                ("tests/test_block.py::test_drc_boundary[klayout-1]", "fail"),
        }},
    "block-lvs": {
        "limit": "netgen LVS of the merged GDS against the routed netlist: circuits match uniquely",
        "cases": {
            "the routed block":
                ("tests/test_block.py::test_lvs_gate_on_the_routed_block", "pass"),
            "the routed netlist with a shifter's VDDL pin on VDDH":
                ("tests/test_block.py::test_lvs_catches_a_shifter_on_the_wrong_supply", "fail"),
        }},
    "block-power-grid": {
        "limit": "check_power_grid PASS on each of VDDH, VDDL and VSS (all three checked)",
        "cases": {
            "flow log as run":
                ("tests/test_block.py::test_power_grid_boundary[as-run]", "pass"),
            "VDDL's check_power_grid line set to FAIL":
                ("tests/test_block.py::test_power_grid_boundary[VDDL-fails]", "fail"),
            "VSS's line taken out (not checked)":
                ("tests/test_block.py::test_power_grid_boundary[VSS-not-checked]", "fail"),
        }},
    "block-every-cell": {
        "limit": "every library cell instanced in the routed block (none unused)",
        "cases": {
            "the routed DEF as run":
                ("tests/test_block.py::test_every_cell_boundary[as-routed]", "pass"),
            "the routed DEF with every instance of one logic cell taken out":
                ("tests/test_block.py::test_every_cell_boundary[one-cell-left-out]", "fail"),
        }},
    "synthesis-work": {
        "limit": "per cell at most MAX_PLACEMENTS placements tried, MAX_ROUTE_ATTEMPTS routing attempts and "
                 "MAX_MAZE_NODES maze nodes expanded (udvolt.limits)",
        "cases": {
            "udvolt_dlxtp_1 (compact placer, split-gate plans) with MAX_PLACEMENTS at exactly the placements it needs":
                ("tests/test_synth.py::test_limit_at_a_cells_need[at_need-udvolt_dlxtp_1-placements]", "pass"),
            "udvolt_dlxtp_1 with MAX_PLACEMENTS one below its need":
                ("tests/test_synth.py::test_limit_at_a_cells_need[one_below-udvolt_dlxtp_1-placements]", "fail"),
            "udvolt_lsdcvs_en_1 (chain placer) with MAX_PLACEMENTS at its need":
                ("tests/test_synth.py::test_limit_at_a_cells_need[at_need-udvolt_lsdcvs_en_1-placements]", "pass"),
            "udvolt_lsdcvs_en_1 with MAX_PLACEMENTS one below its need":
                ("tests/test_synth.py::test_limit_at_a_cells_need[one_below-udvolt_lsdcvs_en_1-placements]", "fail"),
            "udvolt_lsdcvs_4 (chain placer, negotiated over several rounds) with MAX_ROUTE_ATTEMPTS at its need":
                ("tests/test_synth.py::test_limit_at_a_cells_need[at_need-udvolt_lsdcvs_4-route_attempts]", "pass"),
            "udvolt_lsdcvs_4 with MAX_ROUTE_ATTEMPTS one below its need":
                ("tests/test_synth.py::test_limit_at_a_cells_need[one_below-udvolt_lsdcvs_4-route_attempts]", "fail"),
            "udvolt_lsdcvs_4 with MAX_MAZE_NODES at its need":
                ("tests/test_synth.py::test_limit_at_a_cells_need[at_need-udvolt_lsdcvs_4-maze_nodes]", "pass"),
            "udvolt_lsdcvs_4 with MAX_MAZE_NODES one below its need":
                ("tests/test_synth.py::test_limit_at_a_cells_need[one_below-udvolt_lsdcvs_4-maze_nodes]", "fail"),
        }},
    "synthesis-growth": {
        "limit": "the router's work on inverter chains (routing attempts, maze nodes expanded) no faster than "
                 "quadratic from 10 to 80 devices: work(80) at most 64x work(10), and the least-squares exponent "
                 "over 10, 20, 40, 80 devices at most 2",
        "cases": {
            f"{what}, on the real 10-device chain's {count}": (
                f"tests/test_synth_scaling.py::test_growth_gate[{count}-{case}]", verdict)
            for count in ("route_attempts", "maze_nodes")
            for case, what, verdict in (
                ("quadratic", "exactly quadratic at 10, 20, 40, 80", "pass"),
                ("one-under-quadratic-at-80", "quadratic, one under 64x at 80", "pass"),
                ("one-over-quadratic-at-80", "quadratic, one over 64x at 80", "fail"),
                ("one-over-4x-at-20-then-quadratic", "one over 4x from 10 to 20, 64x from 10 to 80", "pass"),
                ("8x-then-linear", "8x from 10 to 20 then 2x a doubling (32x in all)", "pass"),
                ("flat-then-steep", "flat to 20 then 16x and 64x: exponent 2.2 at 64x", "fail"),
                ("n^2.1", "growing as n^2.1 (rounded up)", "fail"),
                ("constant", "constant", "pass"),
                ("halving", "halving at each doubling", "pass"),
                ("9x-from-10-to-30", "9x from 10 to 30 devices", "pass"),
                ("one-over-9x-from-10-to-30", "one over 9x from 10 to 30 devices", "fail"),
                ("from-zero", "rising from 0", "fail"),
                ("zero-throughout", "0 at every size", "pass"))}},
    "magic-drc": {
        "limit": "Magic drc(full): 0 errors (li.3, met1.2 spacing and latch-up LU.2/LU.3 among them)",
        "cases": {
            "udvolt_inv_1 between taps, an li1 gap grown to exactly li.3":
                ("tests/test_verify.py::test_spacing_at_the_rule[magic-li1-at_rule]", "pass"),
            "the same li1 gap 5 nm under li.3":
                ("tests/test_verify.py::test_spacing_at_the_rule[magic-li1-5nm_under]", "fail"),
            "udvolt_inv_1 between taps, a met1 gap grown to exactly met1.2":
                ("tests/test_verify.py::test_spacing_at_the_rule[magic-met1-at_rule]", "pass"),
            "the same met1 gap 5 nm under met1.2":
                ("tests/test_verify.py::test_spacing_at_the_rule[magic-met1-5nm_under]", "fail"),
            "udvolt_inv_1 midway between taps 65 sites apart (template.max_tap_pitch_sites)":
                ("tests/test_place_compact.py::test_tap_pitch_check[at-limit]", "pass"),
            "udvolt_inv_1 midway between taps 66 sites apart":
                ("tests/test_place_compact.py::test_tap_pitch_check[one-site-past]", "fail"),
            "three rows of udvolt_inv_1/udvolt_nand2_1 checked in three pieces, nothing planted":
                ("tests/test_drc_pieces.py::test_planted_error_in_one_piece[clean]", "pass"),
            "a met2 square under met2.1 in the middle row, inside one piece only: the merged verdict":
                ("tests/test_drc_pieces.py::test_planted_error_in_one_piece[middle]", "fail"),
            "the same square where two pieces overlap: the merged verdict":
                ("tests/test_drc_pieces.py::test_planted_error_in_one_piece[overlap]", "fail"),
        }},
    "klayout-drc": {
        "limit": "the kit's KLayout deck sky130A_mr.drc (feol, beol, offgrid): 0 markers",
        "cases": {
            "udvolt_inv_1 between taps, an li1 gap grown to exactly the deck's li.3":
                ("tests/test_verify.py::test_spacing_at_the_rule[klayout-li1-at_rule]", "pass"),
            "the same li1 gap 5 nm under li.3":
                ("tests/test_verify.py::test_spacing_at_the_rule[klayout-li1-5nm_under]", "fail"),
            "udvolt_inv_1 between taps, a met1 gap grown to exactly the deck's m1.2":
                ("tests/test_verify.py::test_spacing_at_the_rule[klayout-met1-at_rule]", "pass"),
            "the same met1 gap 5 nm under m1.2":
                ("tests/test_verify.py::test_spacing_at_the_rule[klayout-met1-5nm_under]", "fail"),
            "the three rows of udvolt_inv_1/udvolt_nand2_1 whole, nothing planted":
                ("tests/test_drc_pieces.py::test_planted_error_in_one_piece[clean]", "pass"),
            "the same rows with a met2 square under m2.1 in the middle row":
                ("tests/test_drc_pieces.py::test_planted_error_in_one_piece[middle]", "fail"),
        }},
    "pin-access": {
        "limit": "every signal pin at least MIN_ACCESS = 2 on-grid met1 access points, counted from the LEF",
        "cases": {
            "a pin reaching exactly the second crossing's mcon: 2 points":
                ("tests/test_pin_access.py::test_access_point_boundary[two-points]", "pass"),
            "the same pin 5 nm shorter: 1 point":
                ("tests/test_pin_access.py::test_access_point_boundary[one-point]", "fail"),
        }},
    "lvs-match": {
        "limit": "netgen: circuits match uniquely and no failure mark (property, pin, net, subcell) in the report",
        "cases": {
            "a two-finger nfet against W = 1.3 (2 x 0.65), L = 0.15":
                ("tests/test_verify.py::test_lvs_merges_parallel_fingers", "pass"),
            "the same against W = 1.2":
                ("tests/test_verify.py::test_lvs_property_error_fails[1.2-0.15]", "fail"),
            "the same against W = 0.65 (one finger's width)":
                ("tests/test_verify.py::test_lvs_property_error_fails[0.65-0.15]", "fail"),
            "the same against L = 0.18":
                ("tests/test_verify.py::test_lvs_property_error_fails[1.3-0.18]", "fail"),
            "a fourth pin in the schematic":
                ("tests/test_verify.py::test_lvs_pin_mismatch_fails", "fail"),
            "gate and source swapped in the schematic":
                ("tests/test_verify.py::test_lvs_wrong_wiring_fails", "fail"),
            "an lvt nfet in the schematic":
                ("tests/test_verify.py::test_lvs_wrong_device_fails", "fail"),
        }},

}
