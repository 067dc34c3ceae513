"""From a domain-tagged CDL cell to geometry plus the netlist it was built from."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .canvas import new_canvas
from .maze import RouteError
from .netlist import NetlistError, Subckt, read_cell
from .draw import draw_chain_row, draw_chains, draw_devices, draw_row, draw_taps
from .place import PlaceError, Placement, compact_fingers, place
from .route import PinShape, draw_rails, place_and_route, route_stages
from .template import ROW_H, SITE_W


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
            compact_fingers(cell)    # static CMOS on one supply: the compact placer
            pl = None
        except PlaceError:
            try:
                pl = place(cell)     # tie cells: the complementary-stage placer
            except PlaceError:
                pl = None
        if pl is not None:
            width = pl.width
            draw_row(canvas, width)
            draw_devices(canvas, pl)
            pins.update(route_stages(canvas, pl))
        else:
            # densest placement that routes; widened one site at a time when none does
            pl, canvas, routed = place_and_route(cell, lambda: new_canvas(cell.name))
            width = pl.width
            draw_chain_row(canvas, pl)
            draw_chains(canvas, pl)
            pins.update(routed)
        cls = "CORE"
    elif role == "tap":
        width = round((sites or 2) * SITE_W, 4)
        draw_row(canvas, width, islands=draw_taps(canvas, width), npc=False)
        cls = "CORE WELLTAP"
    elif role == "fill":
        width = round((sites or 1) * SITE_W, 4)
        draw_row(canvas, width)
        cls = "CORE SPACER"
    else:
        raise ValueError(f"unknown cell role {role}")
    draw_rails(canvas, width, pins)
    return CellLayout(cell.name, width, ROW_H, canvas, pins, cell, cls, pl)


def synthesise_file(path: Path | str, name: str, role: str = "logic", sites: int | None = None) -> CellLayout:
    """Bad input (the netlist, or a cell the placer or router cannot build) fails
    with a NetlistError naming the file and line."""
    cell = read_cell(path, name)
    if role == "logic" and not cell.devices:
        raise NetlistError(path, cell.line, f".subckt {name} has no devices; a logic cell needs at least "
                           "one (taps and fills are built by the library with their role)")
    try:
        return synthesise(cell, role, sites)
    except (PlaceError, RouteError) as exc:
        msg = str(exc)
        if msg.startswith(f"{path}:"):
            line, _, rest = msg[len(f"{path}:"):].partition(":")
            if line.strip().isdigit():
                raise NetlistError(path, int(line), rest.strip()) from None
            msg = msg[len(f"{path}:"):].strip()
        raise NetlistError(path, cell.line, f"{name}: {msg}") from None
