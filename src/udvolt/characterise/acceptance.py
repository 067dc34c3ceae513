"""The level shifters' acceptance verdict (make shifter-accept): issue 6's points of every
product drive at the required corners, judged by the bench's gate functions
(characterise/shifter.py), each either met or a row of UNMET.md, both ways.

flow.run_shifter measures the rows; this module turns them into verdicts and UNMET.md rows.
"""
from __future__ import annotations

from udvolt.gates import gate


def _us(s):
    return "-" if s is None else ("never" if s == float("inf") else f"{s * 1e6:.2f} us")


# UNMET.md ids of the product shifters' issue-6 points: "<kind> <cell> <corner>"
SHIFTER_UNMET_KINDS = ("shifter-convert", "shifter-settle", "shifter-energy", "shifter-standby",
                       "shifter-min-vddl", "shifter-edge", "shifter-receivers", "shifter-total")
# issue 17's kinds, measured on the fan-out bench (characterise/fanout.py) where it converts:
# X's edges at every corner of the run, the receivers' and the total energy at the required ones
FANOUT_KINDS = ("shifter-edge", "shifter-receivers", "shifter-total")
SHIFTER_FIGURES_CORNER = "tt"   # issue 6 asks energy, standby and min VDDL at tt/27 C
SHIFTER_X1 = "udvolt_lsdcvs_1"   # the drive whose energy and standby issue 6 bounds
_CONVERTS = "converts 0.4 V to 1.8 V within each 5 us half period / settles within 5 us (issue 6)"
SHIFTER_UNMET_TARGET = {
    "shifter-convert": _CONVERTS,
    "shifter-settle": _CONVERTS,
    "shifter-energy": "at most 400 fJ per transition at 0.4 V, tt/27 C, for X1 (issue 6)",
    "shifter-standby": ("at most 1 nW (final DC current of both supplies, A held high and held low) "
                        "at tt/27 C for X1 (issue 6)"),
    "shifter-min-vddl": "min VDDL at most 0.33 V at tt/27 C for every drive: converts at 0.33 V (issue 6)",
    "shifter-edge": ("X's 10-90 % rise and fall each at most 1.3 x udvolt_buf_<drive>'s into the same "
                     "load (issue 17)"),
    "shifter-receivers": "the receivers' energy per conversion at most 10 % of the shifter's own (issue 17)",
    "shifter-total": ("shifter plus receivers per conversion at most 1.2 x the shifter's own figure "
                      "before issue 17 at the same corner (issue 17)"),
}
SHIFTER_UNMET_FIGURE = {
    "shifter-convert": "X on its rail at the end of every 100 kHz half period",
    "shifter-settle": "settling time after each edge of the held step",
    "shifter-energy": "energy per transition at 100 kHz (both supplies)",
    "shifter-standby": "standby power in each held input state (both supplies)",
    "shifter-min-vddl": "X on its rail at the end of every 100 kHz half period at VDDL 0.33 V",
    "shifter-edge": "X's 10-90 % transitions into 4 udvolt_inv_1 + capacitor (54 fF in all)",
    "shifter-receivers": "the 4 receiving udvolt_inv_1's energy per conversion",
    "shifter-total": "shifter plus receivers per conversion into 4 udvolt_inv_1 + capacitor",
}


def _not_converting(r) -> str:
    """Why a bench row (_shifter_fields) does not convert, in words (the bench's on_rail verdicts)."""
    from . import shifter as sh
    why = []
    if not sh.on_rail(r["v_high"], sh.VDDH):   # the lowest X at the end of a high half period
        why.append(f"X at {r['v_high']:.3f} V at the end of a high half period "
                   f"(at least {(1 - sh.RAIL_FRAC) * sh.VDDH:.2f} V)")
    if not sh.on_rail(r["v_low"], 0.0):   # the highest X at the end of a low one
        why.append(f"X at {r['v_low']:.3f} V at the end of a low half period "
                   f"(at most {sh.RAIL_FRAC * sh.VDDH:.2f} V)")
    miss = [e for e, k in (("rising", "rise_ps"), ("falling", "fall_ps")) if r[k] is None]
    if miss:
        why.append(f"no {' or '.join(miss)} X within the half period")
    return "; ".join(why)


def _figures_measured(r) -> list[str]:
    """The kinds a product row is judged on: issue 6's at a required corner, issue 17's
    where the fan-out bench converts (the energies at a required corner only)."""
    kinds = []
    if r["required"]:
        kinds += ["shifter-convert", "shifter-settle"]
        if r["corner"] == SHIFTER_FIGURES_CORNER:
            kinds.append("shifter-min-vddl")
            if r["cell"] == SHIFTER_X1:
                kinds += ["shifter-energy", "shifter-standby"]
    fan = r.get("fanout")
    if fan is not None and fan["converts"]:
        kinds.append("shifter-edge")
        if r["required"]:
            kinds += ["shifter-receivers", "shifter-total"]
    return kinds


def _fanout_unmet(r, kinds) -> dict[str, str]:
    """Issue 17's points of one product row that fail: id -> what was measured."""
    from . import fanout as fo
    fan, point, out = r.get("fanout"), f"{r['cell']} {r['corner']}", {}
    if fan is None:
        return out
    if "shifter-edge" in kinds:
        bad = [(f"{edge} {fan[f'x_{edge}_ps'] / 1e3:.3g} ns against {fan[f'buf_{edge}_ps'] / 1e3:.3g} ns "
                f"({fan[f'x_{edge}_ps'] / fan[f'buf_{edge}_ps']:.2f} x)") if fan[f"x_{edge}_ps"] is not None
               else f"{edge}: not one clean edge (X crosses 10-90 % more than once)"
               for edge in ("rise", "fall") if not fo.edge_within(fan[f"x_{edge}_ps"], fan[f"buf_{edge}_ps"])]
        if bad:
            out[f"shifter-edge {point}"] = f"X {', '.join(bad)} ({fan['buffer']})"
    if "shifter-receivers" in kinds and not fo.receivers_within(fan["e_receivers_fj"], fan["e_shifter_fj"]):
        out[f"shifter-receivers {point}"] = (f"{fan['e_receivers_fj']:.1f} fJ against the shifter's "
                                             f"{fan['e_shifter_fj']:.0f} fJ "
                                             f"({fan['e_receivers_fj'] / fan['e_shifter_fj'] * 100:.1f} %)")
    if "shifter-total" in kinds and fan["before_fj"] is not None \
            and not fo.total_within(fan["e_total_fj"], fan["before_fj"]):
        out[f"shifter-total {point}"] = (f"{fan['e_total_fj']:.0f} fJ against {fan['before_fj']:.0f} fJ before "
                                         f"({fan['e_total_fj'] / fan['before_fj']:.2f} x; the paper: "
                                         f"{fo.PAPER_FJ:g} fJ)")
    return out


def shifter_unmet(rows) -> dict[str, str]:
    """The product drives' issue-6 points that fail, at the required corners: UNMET.md id
    -> what was measured. 'shifter-convert CELL CORNER': X not within 5 % of its rail at
    the end of every 100 kHz half period (or a delay not found within it); 'shifter-settle
    CELL CORNER': settling after an edge (X on its rail, VDDH current within 2x its final
    value) not under SETTLE_MAX_S. At SHIFTER_FIGURES_CORNER also 'shifter-min-vddl CELL tt':
    no conversion at VDDL MIN_VDDL_ASKED (the row's min_vddl_check), and for SHIFTER_X1
    'shifter-energy' (energy per transition above ENERGY_MAX_FJ) and 'shifter-standby'
    (either held state's standby power above STANDBY_MAX_W). The verdicts are the bench's
    gate functions."""
    from . import shifter as sh
    out = {}
    for r in rows:
        if r["kit"] or r["rival"]:
            continue
        point = f"{r['cell']} {r['corner']}"
        kinds = _figures_measured(r)
        out.update(_fanout_unmet(r, kinds))
        if not r["required"]:
            continue
        if not r["converts"]:
            out[f"shifter-convert {point}"] = _not_converting(r)
        if not sh.settles_in_time(r["settle_s"]):
            out[f"shifter-settle {point}"] = (
                f"settles {_us(r['settle_rise_s'])} after the rise, {_us(r['settle_fall_s'])} after the fall")
        if "shifter-min-vddl" in kinds:
            low = r.get("min_vddl_check")
            if low is None:
                raise ValueError(f"shifter row {point} has no bench at VDDL {sh.MIN_VDDL_ASKED:g} V "
                                 "(min_vddl_check): run make shifter-accept")
            if not low["converts"]:
                out[f"shifter-min-vddl {point}"] = f"at VDDL {low['vddl']:g} V: {_not_converting(low)}"
        if "shifter-energy" in kinds and not sh.energy_within(r["energy_fj"]):
            out[f"shifter-energy {point}"] = (
                f"{r['energy_fj']:.1f} fJ per transition ({r['energy_vddh_fj']:.1f} fJ from VDDH, "
                f"{r['energy_vddl_fj']:.2f} fJ from VDDL)")
        if "shifter-standby" in kinds and not (sh.standby_within(r["standby_high_w"])
                                               and sh.standby_within(r["standby_low_w"])):
            out[f"shifter-standby {point}"] = (
                f"{r['standby_high_w'] * 1e9:.3g} nW with A held high, "
                f"{r['standby_low_w'] * 1e9:.3g} nW with A held low")
    return out


def shifter_unmet_row(rid: str, measured: str) -> str:
    """The UNMET.md row of a failing point (printed for a point that has none)."""
    from ..corners import corner
    kind, cell, cn = rid.split(" ")
    return (f"| `{rid}` | {cell} at {corner(cn).label}: {SHIFTER_UNMET_FIGURE[kind]} | "
            f"{SHIFTER_UNMET_TARGET[kind]} | {measured} | `make shifter-accept` |")


def shifter_gate(rows, listed: set[str] | None = None, whole: bool = True) -> dict:
    """The acceptance's verdict on run_shifter's rows ('cell corner' lists unless said). Product
    cells: 'unmet' (id -> measured, shifter_unmet: issue 6's points that fail at a required
    corner), 'new' (unmet ids without an UNMET.md row), 'stale' (UNMET.md rows of
    SHIFTER_UNMET_KINDS whose point passes; with ``whole``, also those naming no measured
    point), 'late' (no settling within the held step at a required corner). ``listed``: the
    UNMET.md ids (read from the file when None). Rivals (issue 9) are measured at 0.4 V and
    reported ('rival_miss'), and gated where their topology converts: 'rival_bad' (no
    conversion of RIVAL_VDDL at a required corner). Kit rows are never gated. The step
    fails on any of new, stale, late, rival_bad."""
    from . import shifter as sh
    from ..unmet import ids
    product = [r for r in rows if not r["kit"] and not r["rival"]]
    rivals = [r for r in rows if r["rival"] and r["required"]]
    if listed is None:
        listed = set().union(*(ids(k + " ") for k in SHIFTER_UNMET_KINDS))
    listed = {i for i in listed if i.split(" ")[0] in SHIFTER_UNMET_KINDS}
    unmet = shifter_unmet(rows)
    measured = {f"{k} {r['cell']} {r['corner']}" for r in product for k in _figures_measured(r)}

    def names(rs):
        return [f"{r['cell']} {r['corner']}" for r in rs]
    return {"unmet": unmet,
            "new": sorted(set(unmet) - listed),
            "stale": sorted(i for i in listed - set(unmet) if whole or i in measured),
            "late": names(r for r in product if r["required"] and not sh.settles_in_hold(r["settle_s"])),
            "rival_miss": names(r for r in rivals if not r["converts"]),
            "rival_bad": names(r for r in rivals if not r["rival_check"]["converts"])}


# issue 17: the new output stage may cost the shifter's other figures at most 10 %
REGRESSION_TOL = 0.10
REGRESS_KIND = "shifter-regress"


@gate("shifter-no-worse", "conversion, settling, standby power and min VDDL of each product drive at "
      "each corner no worse than before issue 17 by more than REGRESSION_TOL (10 %)")
def no_worse(before: float | None, after: float | None, tol: float = REGRESSION_TOL) -> bool:
    """``after`` within (1 + tol) x ``before``; None is 'never' (no conversion, no settling)."""
    if before is None:
        return True
    return after is not None and after <= (1 + tol) * before


def _csv_float(v: str) -> float | None:
    if v in ("", "None", "inf"):
        return None
    x = float(v)
    return None if x == float("inf") else x


def regressions(before: list[dict], after: list[dict]) -> dict[str, str]:
    """'shifter-regress CELL CORNER' -> what got worse, over the product drives' rows of two
    reports/level_shifter.csv tables (before issue 17 and now): conversion lost, or settling
    (the slower edge), standby power (the worse held state) or min VDDL up by more than 10 %."""
    now = {(r["cell"], r["corner"]): r for r in after}
    out = {}
    for b in before:
        a = now.get((b["cell"], b["corner"]))
        if a is None or not b["cell"].startswith("udvolt_lsdcvs"):
            continue
        worse = []
        if b["converts"] == "True" and a["converts"] != "True":
            worse.append("no longer converts")

        def worst(r, keys):
            vals = [_csv_float(r[k]) for k in keys]
            return None if any(v is None for v in vals) else max(vals)
        for what, keys, unit, k in (("settling", ("settle_rise_s", "settle_fall_s"), "us", 1e6),
                                    ("standby", ("standby_high_w", "standby_low_w"), "nW", 1e9),
                                    ("min VDDL", ("min_vddl",), "V", 1.0)):
            vb, va = worst(b, keys), worst(a, keys)
            if not no_worse(vb, va):
                worse.append(f"{what} {vb * k:.3g} -> {'never' if va is None else f'{va * k:.3g}'} {unit}")
        if worse:
            out[f"{REGRESS_KIND} {b['cell']} {b['corner']}"] = "; ".join(worse)
    return out


def regress_unmet_row(rid: str, measured: str) -> str:
    """The UNMET.md row of a figure the output stage of issue 17 made worse."""
    from ..corners import corner
    _, cell, cn = rid.split(" ")
    return (f"| `{rid}` | {cell} at {corner(cn).label}: conversion, settling, standby and min VDDL "
            f"(54 fF bare capacitor, 0.4 V) | no worse than before issue 17 by more than 10 % (issue 17) | "
            f"{measured} | `make shifter report` (reports/level_shifter.csv against "
            f"level_shifter_before_issue17.csv) |")
