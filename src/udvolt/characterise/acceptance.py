"""The level shifters' acceptance verdict (make shifter-accept): issue 6's points of every
product drive at the required corners, judged by the bench's gate functions
(characterise/shifter.py), each either met or a row of UNMET.md, both ways.

flow.run_shifter measures the rows; this module turns them into verdicts and UNMET.md rows.
"""
from __future__ import annotations


def _us(s):
    return "-" if s is None else ("never" if s == float("inf") else f"{s * 1e6:.2f} us")


# UNMET.md ids of the product shifters' issue-6 points: "<kind> <cell> <corner>"
SHIFTER_UNMET_KINDS = ("shifter-convert", "shifter-settle", "shifter-energy", "shifter-standby",
                       "shifter-min-vddl")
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
}
SHIFTER_UNMET_FIGURE = {
    "shifter-convert": "X on its rail at the end of every 100 kHz half period",
    "shifter-settle": "settling time after each edge of the held step",
    "shifter-energy": "energy per transition at 100 kHz (both supplies)",
    "shifter-standby": "standby power in each held input state (both supplies)",
    "shifter-min-vddl": "X on its rail at the end of every 100 kHz half period at VDDL 0.33 V",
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
    """The issue-6 kinds a product row at a required corner is judged on."""
    kinds = ["shifter-convert", "shifter-settle"]
    if r["corner"] == SHIFTER_FIGURES_CORNER:
        kinds.append("shifter-min-vddl")
        if r["cell"] == SHIFTER_X1:
            kinds += ["shifter-energy", "shifter-standby"]
    return kinds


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
        if r["kit"] or r["rival"] or not r["required"]:
            continue
        point = f"{r['cell']} {r['corner']}"
        kinds = _figures_measured(r)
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
    product = [r for r in rows if not r["kit"] and not r["rival"] and r["required"]]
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
            "late": names(r for r in product if not sh.settles_in_hold(r["settle_s"])),
            "rival_miss": names(r for r in rivals if not r["converts"]),
            "rival_bad": names(r for r in rivals if not r["rival_check"]["converts"])}
