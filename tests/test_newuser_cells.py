"""Cells that are not in the library, written as a new user would write them
(tests/cases/cdl/newuser/), through the synthesiser and the flow's sign-off:
between two udvolt_tap cells clean in Magic drc(full) and the KLayout deck,
and netgen LVS-matched against the CDL written apart from the layout. Each cell is synthesised
once (module fixture); the DRC decks each run once over every tapped cell side
by side (as the drc step's KLayout batch does), LVS per cell."""
from concurrent.futures import ThreadPoolExecutor

import pytest

from udvolt.library import ROOT, spec

NEWUSER = ROOT / "tests" / "cases" / "cdl" / "newuser"
NAMES = sorted(p.stem for p in NEWUSER.glob("udvolt_trial_*.cdl"))
GAP_UM = 20.0   # far beyond every interaction distance of either deck


def test_newuser_cases_present():
    assert {"udvolt_trial_nand3_1", "udvolt_trial_nor3_1", "udvolt_trial_aoi21_1", "udvolt_trial_oai21_1",
            "udvolt_trial_xor2_1", "udvolt_trial_dlxtp_1", "udvolt_trial_and2_1",
            "udvolt_trial_or2_1"} <= set(NAMES)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Every trial cell synthesised, its own GDS written, and one GDS holding
    each cell between two taps, the tapped cells GAP_UM apart."""
    import gdstk

    from udvolt.synth import synthesise_file
    from udvolt.write.gds import cell_to_gds, new_library, write_cell_gds
    wd = tmp_path_factory.mktemp("newuser")
    t = spec("udvolt_tap")
    tap = synthesise_file(t.cdl, t.name, t.role, t.sites)
    lays = {n: synthesise_file(NEWUSER / f"{n}.cdl", n) for n in NAMES}
    lib = new_library()
    tap_cell = cell_to_gds(tap, lib)
    top = gdstk.Cell("newuser_tapped")
    x = 0.0
    for n, lay in lays.items():
        write_cell_gds(lay, wd / f"{n}.gds")
        cell = cell_to_gds(lay, lib)
        row = gdstk.Cell(f"{n}_tapped")
        row.add(gdstk.Reference(tap_cell, (0.0, 0.0)), gdstk.Reference(cell, (tap.width, 0.0)),
                gdstk.Reference(tap_cell, (tap.width + lay.width, 0.0)))
        lib.add(row)
        top.add(gdstk.Reference(row, (x, 0.0)))
        x += 2 * tap.width + lay.width + GAP_UM
    lib.add(top)
    lib.write_gds(str(wd / "newuser_tapped.gds"))
    return wd, lays


def test_drc_clean_between_taps_both_decks(built):
    from udvolt.verify.drc import magic_drc
    from udvolt.verify.klayout_drc import klayout_drc
    wd, _ = built
    gds = wd / "newuser_tapped.gds"
    with ThreadPoolExecutor(2) as ex:
        m = ex.submit(magic_drc, gds, "newuser_tapped", wd / "magic")
        k = ex.submit(klayout_drc, gds, "newuser_tapped", wd / "klayout")
        m, k = m.result(), k.result()
    assert m.count == 0, [(e.rule, e.where) for e in m.errors]
    assert k.count == 0, [(e.rule, e.where) for e in k.errors]


def test_lvs_matches_the_handwritten_cdl(built):
    from udvolt.flow import extract_for_lvs
    from udvolt.verify.lvs import netgen_lvs
    wd, _ = built

    def one(n):
        sp = extract_for_lvs(wd / f"{n}.gds", n, wd / "lvs" / n)
        return n, netgen_lvs(sp, n, NEWUSER / f"{n}.cdl", n, wd / "lvs" / n)

    with ThreadPoolExecutor(2) as ex:
        results = dict(ex.map(one, NAMES))
    bad = {n: r.summary for n, r in results.items() if not (r.match and r.unique)}
    assert not bad, bad


def _spelled(text: str, how: str) -> str:
    """The trial nand3's CDL as another user might spell it (the reader takes each alike)."""
    import re
    lines = text.splitlines()
    if how in ("bare", "mos_units", "mos_units_wrong_w"):
        # no leading comment: netgen, given a file whose extension it does not
        # know, reads it only if the first line is a comment
        lines = [ln for ln in lines if not ln.startswith("*")]
    if how in ("mos_units", "mos_units_wrong_w"):
        # M device cards, W and L with SPICE unit suffixes
        lines = [re.sub(r"^X", "M", ln) for ln in lines]
        lines = [re.sub(r"W=1\.0 L=0\.15", "W=1u L=150n", re.sub(r"W=0\.65 L=0\.15", "W=0.65u L=0.15u", ln))
                 for ln in lines]
    if how == "mos_units_wrong_w":
        lines = [ln.replace("W=0.65u", "W=0.55u", 1) if ln.startswith("MMNB") else ln for ln in lines]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("how,match", [("bare", True), ("mos_units", True), ("mos_units_wrong_w", False)])
def test_lvs_reads_the_reference_as_the_synthesiser_does(built, tmp_path, how, match):
    """A reference that starts with its .subckt line, uses M cards or unit
    suffixes compares as the reader took it; a wrong W in that spelling still fails."""
    from udvolt.flow import extract_for_lvs
    from udvolt.netlist import read_cell
    from udvolt.verify.lvs import netgen_lvs
    wd, _ = built
    n = "udvolt_trial_nand3_1"
    ref = tmp_path / f"{n}.cdl"
    ref.write_text(_spelled((NEWUSER / f"{n}.cdl").read_text(), how))
    assert ref.read_text().startswith(".subckt")
    orig = read_cell(NEWUSER / f"{n}.cdl", n)
    got = read_cell(ref, n)
    assert ([(d.w, d.l) for d in got.devices] == [(d.w, d.l) for d in orig.devices]) == match
    sp = extract_for_lvs(wd / f"{n}.gds", n, tmp_path / "lvs")
    r = netgen_lvs(sp, n, ref, n, tmp_path / "lvs")
    assert (r.match and r.unique) == match, r.summary


# the kit's hd cell of the same function (its width read from the kit's LEF), and how
# many sites more a trial cell may take: none where the compact placer's one gate net per
# column fits the function; the 12-device xor2 wants different gate orders on its n and
# p sides and pays a diffusion break
KIT_PEER = {"udvolt_trial_nand3_1": ("nand3_1", 0), "udvolt_trial_nor3_1": ("nor3_1", 0),
            "udvolt_trial_aoi21_1": ("a21oi_1", 0), "udvolt_trial_oai21_1": ("o21ai_1", 0),
            "udvolt_trial_and2_1": ("and2_1", 0), "udvolt_trial_or2_1": ("or2_1", 0),
            "udvolt_trial_dlxtp_1": ("dlxtp_1", 0), "udvolt_trial_xor2_1": ("xor2_1", 2),
            # issue 18's router cases: an inverter with a W = 1.135 um pfet, and a starved
            # inverter whose series devices' gates are tied to the supplies (two more devices)
            "udvolt_trial_w1135_1": ("inv_1", 0), "udvolt_trial_tied_1": ("inv_1", 2)}


def test_sites_beside_the_kit(built):
    from udvolt import kit
    _, lays = built
    assert set(KIT_PEER) == set(NAMES)
    rows = {n: (lays[n].sites, kit.macro(peer).sites, extra) for n, (peer, extra) in KIT_PEER.items()}
    print("\n" + "\n".join(f"{n}: {ours} sites, kit {KIT_PEER[n][0]} {theirs}" for n, (ours, theirs, _) in rows.items()))
    wide = {n: r for n, r in rows.items() if r[0] > r[1] + r[2]}
    assert not wide, wide
