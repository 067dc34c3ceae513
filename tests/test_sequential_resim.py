"""Issue 18: the clocked bench's reported edge-to-Q delays (build/results/sim.json, `make sim`)
against an independent re-simulation: the cell extracted again, its own deck, stimulus and
measurement (ngspice .meas from edge 50 % to Q 50 %), sharing only the kit's models and the
corner table. Tight enough to catch a factor of 2 or a swapped rise and fall."""
import json
import subprocess

import pytest

from built import views

from udvolt.corners import ROW_SIM, corner, spice_header
from udvolt.flow import RESULTS
from udvolt.library import SEQUENTIAL

TOL = 0.05       # the two benches agree to ~1 %: a swap of the flop's rise and fall (~10 % apart) fails
EDGE = 100e-12   # input ramps, as the clocked bench's
LOAD_F = 10e-15  # on Q, as make sim's


def _deck(cell, c, include, events, tstop):
    """Piecewise-linear clock and data from [(t, pin, level)], Q loaded, every edge-to-Q delay measured."""
    clock, data = cell.clock, next(p for p in cell.inputs if p != cell.clock)
    v = c.vddh
    lines = spice_header(c, include, f"independent edge-to-Q {cell.name}")
    level = {clock: 0, data: 0}
    pts = {clock: [(0.0, 0.0)], data: [(0.0, 0.0)]}
    for t, pin, lv in events:
        pts[pin] += [(t, level[pin] * v), (t + EDGE, lv * v)]
        level[pin] = lv
    for pin in (clock, data):
        lines.append(f"V{pin} n{pin.lower()} 0 PWL(" + " ".join(f"{t:.4g} {x:.4g}" for t, x in pts[pin]) + ")")
    lines += [f"VH vh 0 {v}", f"X1 " + " ".join({"VDDH": "vh", "VSS": "0"}.get(p, f"n{p.lower()}")
                                                for p in _ports(include, cell.name)) + f" {cell.name}",
              f"CL nq 0 {LOAD_F}", f".tran 5p {tstop:.4g}"]
    return lines, v


def _ports(netlist, name):
    for line in netlist.read_text().splitlines():
        tok = line.split()
        if tok[:2] == [".subckt", name]:
            return tok[2:]
    raise AssertionError(f"no .subckt {name} in {netlist}")


def _run(tmp, lines, meas):
    deck = tmp / "deck.cir"
    deck.write_text("\n".join(lines + meas + [".end"]) + "\n")
    (tmp / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    out = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp, capture_output=True, text=True).stdout
    got = {}
    for line in out.splitlines():
        tok = line.replace("=", " = ").split()
        if len(tok) >= 3 and tok[1] == "=" and tok[0] in {m.split()[2] for m in meas}:
            got[tok[0]] = float(tok[2])
    assert set(got) == {m.split()[2] for m in meas}, out[-2000:]
    return got


@pytest.fixture(scope="module")
def record():
    return json.loads((RESULTS / "sim.json").read_text())["cells"]


@pytest.mark.parametrize("corner_name", ROW_SIM)
@pytest.mark.parametrize("cell", SEQUENTIAL, ids=lambda c: c.name)
def test_edge_to_q_agrees_with_the_bench(tmp_path, record, cell, corner_name):
    from udvolt.verify.pex import extract_pex
    c = corner(corner_name)
    net = extract_pex(views(cell.name) / f"{cell.name}.gds", cell.name, tmp_path / "pex")
    clk, d = cell.clock, next(p for p in cell.inputs if p != cell.clock)
    ns = 1e-9
    # each delay counted from one named input edge to Q's next crossing (TD: both counted from
    # just before that edge, whatever Q did before it)
    def m(name, pin, t, q_dir):
        return (f".meas tran {name} TRIG v(n{pin.lower()}) VAL={{V}} {'RISE' if pin == clk or q_dir == 'RISE' else 'FALL'}=1 "
                f"TD={t - EDGE:.4g} TARG v(nq) VAL={{V}} {q_dir}=1 TD={t - EDGE:.4g}")
    if cell.name.endswith("dfxtp_1"):
        # rising clock edges load 0, then 1, then 0
        ev = [(1 * ns, clk, 1), (3 * ns, clk, 0), (4 * ns, d, 1), (6 * ns, clk, 1), (8 * ns, clk, 0),
              (9 * ns, d, 0), (11 * ns, clk, 1), (13 * ns, clk, 0)]
        meas = [m("rise", clk, 6 * ns, "RISE"), m("fall", clk, 11 * ns, "FALL")]
    else:
        # the latch: opened onto 0, closed, opened onto 1 and onto 0 (GATE to Q); then D moves
        # while it is open (D to Q)
        ev = [(1 * ns, clk, 1), (2 * ns, clk, 0), (3 * ns, d, 1), (5 * ns, clk, 1), (7 * ns, clk, 0),
              (8 * ns, d, 0), (10 * ns, clk, 1), (12 * ns, d, 1), (14 * ns, d, 0), (16 * ns, clk, 0)]
        meas = [m("grise", clk, 5 * ns, "RISE"), m("gfall", clk, 10 * ns, "FALL"),
                m("drise", d, 12 * ns, "RISE"), m("dfall", d, 14 * ns, "FALL")]
    lines, v = _deck(cell, c, net, ev, 18 * ns)
    got = _run(tmp_path, lines, [m.replace("{V}", f"{v / 2:g}") for m in meas])
    if "grise" in got:
        # the bench reports the slowest capture of each direction, whichever input moved
        got = {"rise": max(got["grise"], got["drise"]), "fall": max(got["gfall"], got["dfall"])}
    bench = record[cell.name]["sequential"][corner_name]
    ours = {e: got[e] * 1e12 for e in ("rise", "fall")}
    theirs = {e: bench[f"delay_{e}_ps"] for e in ("rise", "fall")}
    for edge in ("rise", "fall"):
        print(f"\n{cell.name} {corner_name} Q {edge}: bench {theirs[edge]:.1f} ps, independent {ours[edge]:.1f} ps",
              end="")
        assert _agree(ours[edge], theirs[edge]), (cell.name, corner_name, edge, ours[edge], theirs[edge])
    # the comparison would catch the bench's rise and fall swapped, or either off by a factor of 2
    assert not (_agree(ours["rise"], theirs["fall"]) and _agree(ours["fall"], theirs["rise"]))
    assert not any(_agree(ours[e], k * theirs[e]) for e in ours for k in (0.5, 2.0))


def _agree(ours: float, theirs: float) -> bool:
    return abs(ours - theirs) <= TOL * ours
