"""Issue 18: synthesis work grows with the cell instead of exploding. Counts only, never seconds.

Inverter chains (udvolt.bench.chain_cdl: devices / 2 stages of udvolt_inv_1's devices, pins A Y VDDH
VSS) of 10, 20, 40 and 80 devices each synthesise within the limits of udvolt.limits, and the router's
work, routing attempts and maze nodes expanded each, grows no faster than quadratically from 10 to 80
devices. The criterion is the gate ``synthesis-growth`` (udvolt.bench.grows_at_most_quadratically):
for each two consecutive sizes n < m, work(m) * n**2 <= work(n) * m**2, as integers; at 10, 20, 40, 80
that is work(2n) <= 4 * work(n) at each doubling, and so work(80) <= 64 * work(10). `make bench`
(reports/synth_scaling.md) shows the same counts with the seconds beside them.
"""
import math

import pytest

from udvolt import bench
from udvolt.bench import chain_name, grows_at_most_quadratically, write_chain
from udvolt.library import spec
from udvolt.limits import COUNTS, limit_of, within_limit
from udvolt.netlist import NetlistError, read_cell

DEVICES = (10, 20, 40, 80)                       # the chains asserted here (issue 18: 10 to 80 devices)
ROUTER = ("route_attempts", "maze_nodes")        # the router's work


@pytest.fixture(scope="module")
def chain(tmp_path_factory):
    """chain(devices): the chain's layout, or the NetlistError it failed with; each chain is
    synthesised once in this module, when a test first asks for it."""
    from udvolt.synth import synthesise_file
    folder = tmp_path_factory.mktemp("chains")
    done = {}

    def get(devices):
        if devices not in done:
            try:
                done[devices] = synthesise_file(write_chain(devices, folder), chain_name(devices))
            except NetlistError as exc:
                done[devices] = exc
        got = done[devices]
        if isinstance(got, NetlistError):
            pytest.fail(f"the {devices}-device inverter chain does not synthesise: {got}")
        return got
    return get


def test_the_bench_judges_what_is_asserted_here():
    """make bench's verdict on the router's work is taken at these chains and counts."""
    assert bench.GROWTH_DEVICES == DEVICES and bench.ROUTER_COUNTS == ROUTER


@pytest.mark.parametrize("devices", [2, 10, 80])
def test_chain_is_library_inverters_in_a_row(tmp_path, devices):
    """Each stage is udvolt_inv_1's two devices with A and Y renamed: A -> n1 -> ... -> Y."""
    inv = read_cell(spec("udvolt_inv_1").cdl, "udvolt_inv_1")
    cell = read_cell(write_chain(devices, tmp_path), chain_name(devices))
    assert cell.pins == ["A", "Y", "VDDH", "VSS"] and len(cell.devices) == devices
    stages = devices // 2
    nets = ["A", *(f"n{i}" for i in range(1, stages)), "Y"]

    def terms(d, ren):
        return (d.polarity, d.model, *(ren.get(t, t) for t in (d.drain, d.gate, d.source, d.body)),
                d.w, d.l, d.domain)
    for i in range(stages):
        ren = {"A": nets[i], "Y": nets[i + 1]}
        assert sorted(terms(d, {}) for d in cell.devices[2 * i:2 * i + 2]) == sorted(terms(d, ren) for d in inv.devices)


@pytest.mark.parametrize("devices", [0, 3, 11])
def test_chain_of_an_odd_size_is_refused(devices):
    with pytest.raises(ValueError, match="even number of devices"):
        bench.chain_cdl(devices)


@pytest.mark.parametrize("devices", DEVICES)
def test_chain_synthesises_within_the_limits(chain, devices):
    """Placements tried, routing attempts and maze nodes expanded each within its limit
    (synthesis stops with NetlistError at a limit; the counts it used come with the layout)."""
    used = chain(devices).work.counts()
    print(f"\n{devices}-device chain: {used}", end="")
    over = {k: (v, limit_of(k)) for k, v in used.items() if not within_limit(v, limit_of(k))}
    assert not over, over
    assert set(used) == set(COUNTS)


@pytest.mark.parametrize("count", ROUTER)
def test_router_work_grows_at_most_quadratically(chain, count):
    """work(80) <= (80 / 10)**2 * work(10) and the growth exponent over 10, 20, 40, 80 devices at
    most 2 (the gate's verdict)."""
    work = {n: chain(n).work.counts()[count] for n in DEVICES}
    print(f"\n{count}: {work}", end="")
    assert grows_at_most_quadratically(work), (count, work)
    assert work[80] * 10 ** 2 <= work[10] * 80 ** 2, (count, work)


def _quadratic(b):
    return {n: b * (n // 10) ** 2 for n in DEVICES}


# the gate's boundary cases, built on the real 10-device chain's count b of each router count
GROWTH_CASES = {
    "quadratic": (_quadratic, "pass"),
    "one-under-quadratic-at-80": (lambda b: {**_quadratic(b), 80: 64 * b - 1}, "pass"),
    "one-over-quadratic-at-80": (lambda b: {**_quadratic(b), 80: 64 * b + 1}, "fail"),
    # one doubling past 4x, 64x from 10 to 80 and the exponent under 2: the whole range is judged
    "one-over-4x-at-20-then-quadratic": (lambda b: {**_quadratic(b), 20: 4 * b + 1}, "pass"),
    # the chains' own shape: 8x over the first doubling (one round to three), 2x after
    "8x-then-linear": (lambda b: {10: b, 20: 8 * b, 40: 16 * b, 80: 32 * b}, "pass"),
    # 64x from 10 to 80 but all of it late: the exponent over the sizes is 2.2
    "flat-then-steep": (lambda b: {10: b, 20: b, 40: 16 * b, 80: 64 * b}, "fail"),
    "n^2.1": (lambda b: {n: math.ceil(b * (n / 10) ** 2.1) for n in DEVICES}, "fail"),
    "constant": (lambda b: {n: b for n in DEVICES}, "pass"),
    "halving": (lambda b: {n: b * 80 // n for n in DEVICES}, "pass"),
    # a step that is not a doubling: 10 -> 30 devices at most 9x
    "9x-from-10-to-30": (lambda b: {10: b, 30: 9 * b}, "pass"),
    "one-over-9x-from-10-to-30": (lambda b: {10: b, 30: 9 * b + 1}, "fail"),
    "from-zero": (lambda b: {10: 0, 20: 1, 40: 4 * b, 80: 16 * b}, "fail"),
    "zero-throughout": (lambda b: {n: 0 for n in DEVICES}, "pass"),
}


@pytest.mark.parametrize("case", GROWTH_CASES)
@pytest.mark.parametrize("count", ROUTER)
def test_growth_gate(chain, count, case):
    """grows_at_most_quadratically just inside and just past its bound, on the real counts."""
    base = chain(10).work.counts()[count]
    assert base > 0
    make, verdict = GROWTH_CASES[case]
    work = make(base)
    assert grows_at_most_quadratically(work) == (verdict == "pass"), (count, case, work)


def test_growth_gate_needs_two_sizes():
    with pytest.raises(ValueError, match="two sizes"):
        grows_at_most_quadratically({10: 5})


def test_growth_exponent_is_the_power_law_fitted():
    assert bench.growth_exponent([(n, 3 * n ** 2) for n in DEVICES]) == pytest.approx(2.0)
    assert bench.growth_exponent([(n, 7) for n in DEVICES]) == pytest.approx(0.0)
    # counts of 0 (or a failed chain's None) are left out of the log-log fit
    assert bench.growth_exponent([(10, 0), (20, None), (40, 40 ** 3), (80, 80 ** 3)]) == pytest.approx(3.0)
    assert bench.growth_exponent([(10, 5), (20, 0)]) is None


@pytest.mark.parametrize("size,where", [(bench.PNG_MAX_BYTES - 1, "small"), (bench.PNG_MAX_BYTES, "large")])
def test_plot_goes_to_reports_only_under_100_kib(tmp_path, size, where):
    """The plot lands in the report's folder under 100 KiB, else in build/png; the copy an
    earlier run left at the other place goes."""
    dirs = {"small": tmp_path / "reports", "large": tmp_path / "png"}
    for d in dirs.values():
        d.mkdir()
        (d / bench.SCALING_PNG).write_bytes(b"old")
    path = bench.place_plot(b"x" * size, dirs["small"], dirs["large"])
    assert path == dirs[where] / bench.SCALING_PNG and path.stat().st_size == size
    assert [p for d in dirs.values() for p in d.iterdir()] == [path]
