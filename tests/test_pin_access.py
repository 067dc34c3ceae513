"""Pin access: at least two on-grid met1 access points per signal pin, counted
from the LEF; OpenROAD's own pin access agrees with the count."""
from pathlib import Path

import pytest

from udvolt.block import tracks_tcl, write_tech_lef
from udvolt.flow import LEF_OUT
from udvolt.verify.lef_layout import read_lef
from udvolt.verify.pin_access import MIN_ACCESS, access_points, check_lef, enough_access, openroad_check


def test_hand_written_cases(cases):
    res = check_lef(cases / "block" / "pin_access.lef")
    assert res["OPEN"]["points"] == {"A": 2} and not res["OPEN"]["faults"]
    # a foreign met1 wire over the pin, and a pad that would land on the rail
    assert res["BLOCKED"]["points"] == {"A": 0, "B": 0}
    assert len(res["BLOCKED"]["faults"]) == 2
    # the pin's own met1 is no obstacle
    assert res["OWNNET"]["points"] == {"A": 2} and not res["OWNNET"]["faults"]


def test_library_pins_have_two_access_points():
    res = check_lef(LEF_OUT)
    faults = [f for r in res.values() for f in r["faults"]]
    assert not faults, "\n".join(faults)
    assert all(enough_access(n) for r in res.values() for n in r["points"].values())


@pytest.mark.parametrize("macro,points,verdict", [("TWOPOINTS", 2, True), ("ONEPOINT", 1, False)],
                         ids=["two-points", "one-point"])
def test_access_point_boundary(cases, macro, points, verdict):
    """A pin reaching exactly the second crossing's contact has MIN_ACCESS points
    and passes; 5 nm shorter it has one, and the LEF check names it."""
    res = check_lef(cases / "lef" / "pin_access_boundary.lef", [macro])[macro]
    assert res["points"] == {"A": points}
    assert enough_access(points) is verdict and MIN_ACCESS == 2
    assert bool(res["faults"]) is not verdict, res["faults"]
    if not verdict:
        assert res["faults"][0].startswith(f"{macro}.A: 1 on-grid met1 access point(s), need 2"), res["faults"]


def test_openroad_agrees(tmp_path: Path):
    tech = write_tech_lef(tmp_path / "tech.lef")
    res = openroad_check(tech, LEF_OUT, tracks_tcl(), tmp_path / "or")
    ours = {name: access_points(m) for name, m in read_lef(LEF_OUT).items() if m.signal_pins}
    assert set(res) == set(ours)
    for name, r in res.items():
        # a pin OpenROAD cannot reach has no point in our count, and the converse
        assert set(r["blocked"]) == {p for p, v in ours[name].items() if not v}, name
        # where it reaches, its preferred point is on the met1 track grid
        assert not [f for f in r["faults"] if "track crossing" in f], r["faults"]
        # a cell DRT reached whole has a preferred point on every pin
        if not r["blocked"]:
            assert set(r["preferred"]) == set(ours[name]), name
