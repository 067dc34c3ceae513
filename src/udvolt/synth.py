"""From a domain-tagged CDL cell to geometry plus the netlist it was built from."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .canvas import new_canvas
from .limits import SynthWork, WorkLimitError, work_for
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
    work: SynthWork | None = None      # placements tried, routing attempts, maze nodes expanded

    @property
    def sites(self) -> int:
        return round(self.width / SITE_W)


def synthesise(cell: Subckt, role: str = "logic", sites: int | None = None) -> CellLayout:
    """role: logic (devices from the netlist), tap, or fill. The work is
    counted against udvolt.limits; a cell that reaches a limit raises
    WorkLimitError."""
    canvas = new_canvas(cell.name)
    work = work_for(cell)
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
            work.spend("placements")
            work.spend("route_attempts")     # the stage router's one pass
            width = pl.width
            draw_row(canvas, width)
            draw_devices(canvas, pl)
            pins.update(route_stages(canvas, pl))
        else:
            # densest placement that routes; widened one site at a time when none does
            pl, canvas, routed = place_and_route(cell, lambda: new_canvas(cell.name), work)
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
    return CellLayout(cell.name, width, ROW_H, canvas, pins, cell, cls, pl, work)


SUPPLIES = ("VDDH", "VDDL", "VSS")
# the names other libraries give their supplies and wells: a signal so named is a
# supply connected by mistake (or a netlist written for another library)
SUPPLY_LIKE = ("VPWR", "VGND", "VPB", "VNB", "VDD", "VCC", "GND", "VSSL", "VDDIO", "KAPWR", "LOWLVPWR")


def check_supplies(cell: Subckt):
    """The supply nets are pins and are used as supplies: VDDL feeds a VDDL-domain
    pfet (the layout gives it the met2 supply bar and the LEF a POWER pin), and no
    signal carries the name of a supply or of another library's supply."""
    path = cell.path
    for d in cell.devices:
        for term, net in (("drain", d.drain), ("gate", d.gate), ("source", d.source), ("body", d.body)):
            if net.upper() in SUPPLY_LIKE or (net.upper() in SUPPLIES and net != net.upper()):
                raise NetlistError(path, d.line, f"device {d.name}: {term} net '{net}' is named like a supply; "
                                   f"this library's supplies are {', '.join(SUPPLIES)} (rename the signal, "
                                   "or connect the supply by its name)")
            if net in SUPPLIES and net not in cell.pins:
                raise NetlistError(path, d.line, f"device {d.name}: {term} net '{net}' is a supply but not a "
                                   f"pin of {cell.name}; add it to the .subckt line or rename the signal")
    if "VDDL" in cell.pins:
        fed = [d for d in cell.devices if d.domain == "VDDL" and d.polarity == "p" and "VDDL" in (d.source, d.drain)]
        if cell.devices and not fed:
            user = next((d for d in cell.devices if "VDDL" in (d.drain, d.gate, d.source)), None)
            where = f"device {user.name} uses it as a signal" if user else "no device uses it"
            raise NetlistError(path, user.line if user else cell.line,
                               f"pin 'VDDL' is the low supply but no VDDL-domain pfet takes its supply from it "
                               f"({where}); the layout would put a signal on the VDDL supply bar: rename the "
                               "signal, or tag the VDDL input stage $domain=VDDL")


def synthesise_file(path: Path | str, name: str, role: str = "logic", sites: int | None = None) -> CellLayout:
    """Bad input (the netlist, or a cell the placer or router cannot build) fails
    with a NetlistError naming the file and line, as does a cell that reaches
    one of its counted limits (udvolt.limits)."""
    cell = read_cell(path, name)
    if role == "logic" and not cell.devices:
        raise NetlistError(path, cell.line, f".subckt {name} has no devices; a logic cell needs at least "
                           "one (taps and fills are built by the library with their role)")
    if role == "logic":
        check_supplies(cell)
    try:
        return synthesise(cell, role, sites)
    except (PlaceError, RouteError, WorkLimitError) as exc:
        msg = str(exc)
        if msg.startswith(f"{path}:"):
            line, _, rest = msg[len(f"{path}:"):].partition(":")
            if line.strip().isdigit():
                raise NetlistError(path, int(line), rest.strip()) from None
            msg = msg[len(f"{path}:"):].strip()
        raise NetlistError(path, cell.line, f"{name}: {msg}") from None
