"""The Liberty's time step (issue 19): halving every time step of the tables' runs moves no entry by
more than 1 % (liberty_step, gate liberty-step).  udvolt_inv_1 at tt in CI; every cell at every
corner by `python -m udvolt bench step` (reports/liberty.md)."""
import pytest

from built import views

from udvolt import liberty_step as S
from udvolt.library import spec


@pytest.mark.parametrize("frac,ok", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)],
                         ids=["up_0.99pct", "up_1.01pct", "down_0.99pct", "down_1.01pct"])
def test_step_gate_boundary(frac, ok):
    tol = S.step_tolerance()
    assert tol == 0.01      # the specification, [liberty] step_convergence
    full = 0.1234     # judged against the larger of the two: |half - full| = frac x 1 % of it
    half = full / (1 - frac * tol) if frac > 0 else full * (1 + frac * tol)
    assert S.step_within(full, half, 0.0) is ok


def test_step_gate_floor():
    """An entry near zero is judged against its line's floor, not itself."""
    assert S.step_within(1e-6, 5e-6, 1e-3)
    assert not S.step_within(1e-6, 2.0e-5, 1e-3)


def test_halved_step_moves_inv_1_by_under_1pct(tmp_path, monkeypatch):
    import udvolt.flow as F
    monkeypatch.setattr(F, "CELL_DIR", views("udvolt_inv_1"))
    monkeypatch.setenv("UDVOLT_CACHE", str(tmp_path / "cache"))
    r = S.step_moves([spec("udvolt_inv_1")], ["tt_025C_1v80"], tmp_path, say=lambda *_: None)
    assert not r["unpaired"]
    assert sum(k["entries"] for k in r["kinds"].values()) > 300
    assert r["past"] == [], r["past"][:5]


def test_step_rows_are_the_groups_past_the_tolerance():
    """UNMET.md's liberty-step rows are the corner, cell and entry groups that reports/liberty.md's time
    step section (the last `python -m udvolt bench step` over every cell) lists past 1 %, both ways; a
    report without that run leaves no row standing."""
    from udvolt import unmet
    from udvolt.library import ROOT
    from udvolt.report import read_step_groups
    groups = read_step_groups((ROOT / "reports" / "liberty.md").read_text())
    assert groups is not None or not unmet.ids("liberty-step "), "liberty-step rows, but the report has no step run"
    assert set(groups or {}) == unmet.ids("liberty-step ")


PAST = ["ff_n40C_1v95 udvolt_mux2_1 rise_power (udvolt_power_7x7): rise_power, line 250: -0.0004645 -> -0.0004125 (11.19 %)",
        "ff_n40C_1v95 udvolt_mux2_1 rise_power (udvolt_power_7x7): rise_power, line 170: -0.0012905 -> -0.0013085 (1.38 %)",
        "tt_025C_1v80 udvolt_lsdcvs_1 pin (A): capacitance, line 31: 0.022115 -> 0.022356 (1.08 %)"]


@pytest.mark.parametrize("order", [PAST, PAST[::-1]], ids=["largest_first", "largest_last"])
def test_step_groups_keep_the_largest_move_in_either_order(order):
    from udvolt.report import STEP_GROUP_HEAD, read_step_groups, step_groups
    g = step_groups(order)
    assert set(g) == {"liberty-step ff_n40C_1v95 udvolt_mux2_1 rise_power",
                      "liberty-step tt_025C_1v80 udvolt_lsdcvs_1 capacitance pin A"}
    n, worst, where = g["liberty-step ff_n40C_1v95 udvolt_mux2_1 rise_power"]
    assert (n, worst) == (2, 11.19) and where == PAST[0]
    table = "\n".join(["## Time step: every step halved", "", STEP_GROUP_HEAD, "|---|---|---|---|"]
                      + [f"| `{k}` | {v[0]} | {v[1]:.2f} % | {v[2]} |" for k, v in g.items()] + ["", "## Next"])
    assert read_step_groups(table) == {k: v[0] for k, v in g.items()}


@pytest.mark.parametrize("bad", ["ff udvolt_mux2_1 rise_power: 0.1 -> 0.2", "",
                                 "ff_n40C_1v95 udvolt_mux2_1 rise_power (t): rise_power, line x: 1 -> 2 (3 %)"],
                         ids=["no_line", "empty", "line_not_a_number"])
def test_step_groups_refuse_a_line_they_cannot_read(bad):
    from udvolt.report import step_groups
    with pytest.raises(ValueError, match="liberty_step.json"):
        step_groups(PAST[:1] + [bad])


@pytest.mark.parametrize("text,match", [("# Liberty\n", "no section"),
                                        ("## Time step: every step halved\n\nsome text\n", "no table"),
                                        ("## Time step: every step halved\n\n| UNMET.md id | entries past | largest move | "
                                         "where |\n|---|---|---|---|\n| liberty-step x | 2 | 1 % | w |\n", "cannot read")],
                         ids=["no_section", "no_table", "row_unread"])
def test_step_section_missing_or_garbled_fails(text, match):
    from udvolt.report import read_step_groups
    with pytest.raises(ValueError, match=match):
        read_step_groups(text)


# ---- the check over three corners: one entry planted at one corner, a run missing or garbled ----------

def _libs() -> dict:
    from udvolt.characterise.liberty import lib_name
    from udvolt.corners import LIBERTY, corner
    from udvolt.library import ROOT
    return {cn: (ROOT / "lib" / f"{lib_name(corner(cn))}.lib").read_text() for cn in LIBERTY}


def _compare(full: dict, half: dict) -> list:
    from udvolt.characterise import libkeys as K
    tol = S.step_tolerance()
    return S.step_verdict(K.compare_libraries(full, half, tol, cells=["udvolt_nand2_1"],
                                              judge=lambda a, b, f: S.step_within(a, b, f, tol)))


def _planted(text: str, factor: float) -> str:
    """udvolt_nand2_1's first cell_rise line with its largest entry times ``factor`` (the line's
    largest, so that it is judged against itself)."""
    import re
    a = text.index("cell (udvolt_nand2_1)")
    b = text.index("cell_rise", a)
    m = re.compile(r'values \("([^"]+)"').search(text, b)
    nums = m.group(1).split(", ")
    k = max(range(len(nums)), key=lambda i: abs(float(nums[i])))
    nums[k] = f"{float(nums[k]) * factor:.8g}"
    return text[:m.start(1)] + ", ".join(nums) + text[m.end(1):]


@pytest.mark.parametrize("corner_at", ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"])
@pytest.mark.parametrize("move,ok", [(1.0099, True), (1.0102, False), (1 / 1.0099, True), (1 / 1.0102, False)],
                         ids=["up_0.99pct", "up_1.01pct", "down_0.99pct", "down_1.01pct"])
def test_step_check_one_entry_at_one_corner(corner_at, move, ok):
    """The committed Liberty against itself with one udvolt_nand2_1 entry moved by ``move`` at one corner,
    the other two corners as written: past 1 % the check fails on that entry alone, inside it passes."""
    full = _libs()
    half = {cn: (_planted(t, move) if cn == corner_at else t) for cn, t in full.items()}
    failing = _compare(full, half)
    assert (failing == []) is ok, failing
    assert all(f.startswith(corner_at) for f in failing) and len(failing) <= 1


@pytest.mark.parametrize("damage", ["missing_corner", "missing_cell", "garbled_line", "cut_short"])
def test_step_check_fails_on_a_missing_or_garbled_halved_run(damage):
    """A halved run without a corner's Liberty, without the cell, with one table line garbled or cut short:
    the check fails (nothing unpaired passes)."""
    full = _libs()
    half = dict(full)
    t = half["ss_100C_1v60"]
    if damage == "missing_corner":
        del half["ss_100C_1v60"]
    elif damage == "missing_cell":
        half["ss_100C_1v60"] = t.replace("cell (udvolt_nand2_1)", "cell (udvolt_nand2_9)")
    elif damage == "garbled_line":
        a = t.index("cell (udvolt_nand2_1)")
        i = t.index("values (", t.index("cell_fall", a))
        half["ss_100C_1v60"] = t[:i] + "values (\"0.1, 0.2\"x" + t[t.index(")", i):]
    else:
        a = t.index("cell (udvolt_nand2_1)")
        half["ss_100C_1v60"] = t[:t.index("cell_fall", a)]
    assert _compare(full, half) != []
