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
    full = 0.1234     # judged against the larger of the two: |half - full| = frac x 1 % of it
    half = full / (1 - frac * S.STEP_TOL) if frac > 0 else full * (1 + frac * S.STEP_TOL)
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
