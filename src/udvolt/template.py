"""The fixed 12-track row template, with every edge derived from the rule table.

Template (fixed by the product): 12 horizontal met1 tracks of 0.34 um make a
4.08 um row; the site is 0.46 um; met1 rails 0.48 um wide carry VSS (y=0) and
VDDH (y=ROW_H), straddling the row edge so flipped rows share them.

Columns: diffusion contacts sit on site boundaries (x = 0.46 k), gates on the
vertical met1 tracks (x = 0.23 + 0.46 k). The gap between the n and p
diffusions holds the poly contacts and the li1 pins on horizontal tracks.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache

from .rules import rule_table

TRACKS = 12
TRACK_PITCH = 0.34
ROW_H = TRACKS * TRACK_PITCH          # 4.08
SITE_W = 0.46
RAIL_W = 0.48
GRID = 0.005                          # manufacturing grid
SITE_NAME = "udvolt12t"

# Wells and implants run this far past the row edge, where the flipped row continues.
WELL_OVER = 0.19
# Tracks of a tap cell's p+ (VSS) and n+ (VDDH) taps.
TAP_TRACKS = (2, 9)

# Horizontal met1 tracks (y) and vertical met1 tracks (x offset).
TRACK_Y0 = TRACK_PITCH / 2            # 0.17
TRACK_X0 = SITE_W / 2                 # 0.23


def snap(v: float) -> float:
    return round(round(v / GRID) * GRID, 4)


def snap_up(v: float) -> float:
    return round(math.ceil(v / GRID - 1e-6) * GRID, 4)


def track_y(k: int) -> float:
    return round(TRACK_Y0 + k * TRACK_PITCH, 4)


def track_x(k: int) -> float:
    return round(TRACK_X0 + k * SITE_W, 4)


@dataclass(frozen=True)
class Template:
    # rule-derived sizes (um)
    licon: float          # contact size
    licon_space: float
    diff_licon: float     # diff enclosure of licon (all sides)
    diff_licon_end: float # diff enclosure of licon in one direction
    tap_licon_end: float
    tap_licon: float      # tap enclosure of licon across licon.7's direction
    gate_licon: float     # licon to gate
    poly_ext: float       # poly endcap past diffusion
    poly_licon: float     # poly enclosure of licon
    poly_licon_end: float
    poly_space: float
    li_w: float
    li_space: float
    li_licon_end: float
    mcon: float
    m1_mcon: float
    m1_mcon_end: float
    diff_space: float
    nwell_pdiff: float    # nwell enclosure of pdiff / ntap
    nwell_ndiff: float    # ndiff to nwell spacing
    nwell_space: float
    nwell_w: float
    implant_diff: float   # nsdm/psdm enclosure of diff
    pc_ndiff: float       # poly contact to n diffusion
    pc_pdiff: float       # poly contact to p diffusion
    npc_pc: float
    npc_licon: float      # npc around a lone poly contact's licon
    vt_diff: float        # lvtn/hvtp past the diffusion of a stage-placed device
    vt_gate: float        # lvtn/hvtp spacing from an unrelated gate
    via: float
    m1_via: float
    m1_via_end: float
    m2_via: float
    m2_via_end: float
    m2_w: float
    # row plan (um)
    ndiff_top: float
    pdiff_bot: float
    ndiff_min_bot: float
    pdiff_max_top: float
    nwell_bot: float
    npc_bot: float
    npc_top: float
    pc_y: tuple           # allowed poly-contact centres in the gap

    @property
    def wn_max(self) -> float:
        return round(self.ndiff_top - self.ndiff_min_bot, 4)

    @property
    def wp_max(self) -> float:
        return round(self.pdiff_max_top - self.pdiff_bot, 4)


@lru_cache(maxsize=None)
def template() -> Template:
    r = rule_table()
    licon = r.value("licon.1", "diffusion contact")
    diff_space = r.value("difftap.3", "Diffusion spacing")
    # Diffusion keeps half the diffusion spacing from the row edge so rows abut.
    ndiff_min_bot = snap_up(max(diff_space / 2, 0.30))
    pdiff_max_top = snap(ROW_H - ndiff_min_bot)
    pc_ndiff = r.value("licon.14")
    pc_pdiff = r.value("licon.9")
    # The gap holds poly contacts on three horizontal tracks (4, 5, 6).
    pcs = (track_y(4), track_y(5), track_y(6))
    li_space = r.value("li.3")
    li_end = r.value("li.5", "diffusion contact")
    c_end = r.value("licon.5c", "N-diffusion overlap")
    # a contact strip's li end must clear a gap poly contact's li pad by li.3,
    # and the pad must clear the diffusion by licon.14 / licon.9
    pad = licon / 2 + li_end
    ndiff_top = snap(min(pcs[0] - licon / 2 - pc_ndiff, pcs[0] - pad - li_space - li_end + c_end))
    pdiff_bot = snap_up(max(pcs[-1] + licon / 2 + pc_pdiff, pcs[-1] + pad + li_space + li_end - c_end))
    nwell_ndiff = r.value("difftap.9")
    nwell_pdiff = r.value("difftap.8")
    nwell_bot = snap(ROW_H / 2)
    assert ndiff_top + nwell_ndiff <= nwell_bot <= pdiff_bot - nwell_pdiff, "row plan breaks well rules"
    return Template(
        licon=licon,
        licon_space=r.value("licon.2", "Diffusion contact spacing"),
        diff_licon=r.value("licon.5a", "N-diffusion overlap"),
        diff_licon_end=r.value("licon.5c", "N-diffusion overlap"),
        tap_licon_end=r.value("licon.7", "N-tap overlap"),
        # the kit asks a tap's contact for an overlap in one direction only
        # (licon.7); licon.5a's all-round overlap is for diffusion contacts
        tap_licon=0.0,
        gate_licon=r.value("licon.11", "Diffusion contact to gate"),
        poly_ext=r.value("poly.8", "poly overhang of transistor"),
        poly_licon=r.value("licon.8"),
        poly_licon_end=r.value("licon.8a"),
        poly_space=r.value("poly.2", "poly spacing"),
        li_w=r.value("li.1"),
        li_space=r.value("li.3"),
        li_licon_end=r.value("li.5", "diffusion contact"),
        mcon=r.value("mcon.1"),
        m1_mcon=r.value("met1.4"),
        m1_mcon_end=r.value("met1.5"),
        diff_space=diff_space,
        nwell_pdiff=nwell_pdiff,
        nwell_ndiff=nwell_ndiff,
        nwell_space=r.value("nwell.2a"),
        nwell_w=r.value("nwell.1"),
        implant_diff=r.value("nsd.5a", "P-Diffusion to N-tap"),
        pc_ndiff=pc_ndiff,
        pc_pdiff=pc_pdiff,
        npc_pc=r.value("licon.6"),
        npc_licon=snap(r.value("licon.6") + r.value("licon.5c", "N-diffusion overlap")),
        vt_diff=round(r.value("lvtn.3a") - r.value("licon.5c", "N-diffusion overlap") - r.value("licon.5a", "N-diffusion overlap"), 4),
        vt_gate=r.value("lvtn.3a"),
        via=r.value("via.1a_a"),
        m1_via=r.value("via.4a"),
        m1_via_end=round(r.value("via.4a") + r.value("via.5a - via.4a"), 4),
        m2_via=r.value("m2.4"),
        m2_via_end=round(r.value("m2.4") + r.value("met2.5 - met2.4"), 4),
        m2_w=r.value("met2.1"),
        ndiff_top=ndiff_top,
        pdiff_bot=pdiff_bot,
        ndiff_min_bot=ndiff_min_bot,
        pdiff_max_top=pdiff_max_top,
        nwell_bot=nwell_bot,
        npc_bot=snap(ndiff_top + 0.11),
        npc_top=snap(pdiff_bot - 0.11),
        pc_y=pcs,
    )


# VDDL enters every VDDL-using cell on one met2 bar at this height, so abutted
# cells join their bars; it never touches the rails.
VDDL_TRACK = 5            # horizontal track index: y = 1.87
VDDL_BAR_W = 0.30


@lru_cache(maxsize=None)
def latchup_reach() -> float:
    """The kit's latch-up limit: every diffusion lies closer than this to a
    tap of its well or substrate (Magic drc(full) LU.2, LU.3), in um."""
    import re
    from .rules import _read, magic_tech_path
    found = [float(m.group(1)) for line in _read(magic_tech_path())
             for m in [re.search(r"must be < ([0-9.]+)um \(LU\.[23]\)", line)] if m]
    if not found:
        raise KeyError(f"latch-up rules LU.2/LU.3 not in {magic_tech_path()}")
    return min(found)


def max_tap_pitch_sites() -> int:
    """Most sites from one tap cell's contact to the next's (centre to centre)
    such that a diffusion midway stays within the latch-up reach of one."""
    return math.floor(2 * latchup_reach() / SITE_W + 1e-9)
