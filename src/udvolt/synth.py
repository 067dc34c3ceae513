"""From a domain-tagged CDL cell to geometry plus the netlist it was built from."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .canvas import new_canvas
from .netlist import Subckt, read_cdl
from .place import (PlaceError, Placement, draw_chain_row, draw_chains, draw_devices, draw_row, place,
                    place_chains)
from .route import PinShape, draw_rails, route_chains, route_stages
from .template import ROW_H, SITE_W, template


@dataclass
class CellLayout:
    name: str
    width: float
    height: float
    canvas: object
    pins: dict[str, PinShape]
    netlist: Subckt
    lef_class: str = "CORE"
    placement: Placement | None = None

    @property
    def sites(self) -> int:
        return round(self.width / SITE_W)


def synthesise(cell: Subckt, role: str = "logic", sites: int | None = None) -> CellLayout:
    """role: logic (devices from the netlist), tap, or fill."""
    canvas = new_canvas(cell.name)
    pins: dict[str, PinShape] = {}
    pl = None
    if role == "logic":
        try:
            pl = place(cell)
        except PlaceError:
            pl = None
        if pl is not None:
            width = pl.width
            draw_row(canvas, width)
            draw_devices(canvas, pl)
            pins.update(route_stages(canvas, pl))
        else:
            # anything that is not a chain of complementary stages
            pl = place_chains(cell)
            width = pl.width
            draw_chain_row(canvas, pl)
            draw_chains(canvas, pl)
            pins.update(route_chains(canvas, pl))
        cls = "CORE"
    elif role == "tap":
        width = round((sites or 2) * SITE_W, 4)
        draw_row(canvas, width, implants=False)
        draw_taps(canvas, width)
        cls = "CORE WELLTAP"
    elif role == "fill":
        width = round((sites or 1) * SITE_W, 4)
        draw_row(canvas, width)
        cls = "CORE SPACER"
    else:
        raise ValueError(f"unknown cell role {role}")
    draw_rails(canvas, width, pins)
    return CellLayout(cell.name, width, ROW_H, canvas, pins, cell, cls, pl)


def draw_taps(canvas, width: float):
    """One p+ tap to VSS and one n+ tap to VDDH, centred in the cell, each in
    its own implant island."""
    t = template()
    x = width / 2
    half = t.licon / 2
    hw = t.li_w / 2
    for y, rail, implant in ((canvas.track_y(2), 0.0, "psdm"), (canvas.track_y(9), ROW_H, "nsdm")):
        x0, x1 = x - half - t.diff_licon, x + half + t.diff_licon
        y0, y1 = y - half - t.tap_licon_end, y + half + t.tap_licon_end
        canvas.rect("tap", "drawing", x0, y0, x1, y1)
        e = t.implant_diff
        canvas.rect(implant, "drawing", x0 - e, y0 - e, x1 + e, y1 + e)
        canvas.rect("licon1", "drawing", x - half, y - half, x + half, y + half)
        canvas.rect("li1", "drawing", x - hw, min(y - half - t.li_licon_end, rail),
                    x + hw, max(y + half + t.li_licon_end, rail))


def synthesise_file(path: Path | str, name: str, role: str = "logic", sites: int | None = None) -> CellLayout:
    cells = read_cdl(path)
    if name not in cells:
        raise KeyError(f"{path}: no .subckt {name}")
    return synthesise(cells[name], role, sites)
