"""What the kit's own files say about a sky130_fd_sc_hd cell: its size, its site
and its pins with their directions, read from the kit LEF (and the site size
from the kit's tech LEF), never inferred from the cell's name."""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .corners import kit_lef, kit_lib_dir
from .gates import gate

LIB = "sky130_fd_sc_hd"


class KitError(Exception):
    pass


@dataclass(frozen=True)
class KitMacro:
    name: str
    width: float             # um
    height: float            # um
    site: str
    site_width: float        # um, from the tech LEF's SITE
    pins: tuple              # ((name, direction, use), ...) in LEF order

    @property
    def sites(self) -> int:
        return round(self.width / self.site_width)

    @property
    def area(self) -> float:
        return round(self.width * self.height, 4)

    def pins_with(self, direction: str, use: str = "SIGNAL") -> list[str]:
        return [n for n, d, u in self.pins if d == direction and u == use]

    @property
    def outputs(self) -> list[str]:
        return self.pins_with("OUTPUT")

    @property
    def inputs(self) -> list[str]:
        return self.pins_with("INPUT")


def full_name(cell: str) -> str:
    return cell if "__" in cell else f"{LIB}__{cell}"


def techlef(lib: str = LIB) -> Path:
    return kit_lib_dir(lib) / "techlef" / f"{lib}__nom.tlef"


@lru_cache(maxsize=None)
def _sites(path: Path) -> dict[str, float]:
    """SITE name -> width from a (tech) LEF."""
    out, cur = {}, None
    for line in path.read_text().splitlines():
        tok = line.replace(";", " ").split()
        if not tok:
            continue
        if tok[0] == "SITE" and len(tok) == 2:
            cur = tok[1]
        elif tok[0] == "END" and len(tok) > 1 and tok[1] == cur:
            cur = None
        elif cur and tok[0] == "SIZE":
            out[cur] = float(tok[1])
    return out


@lru_cache(maxsize=None)
def _macros(path: Path) -> dict[str, dict]:
    """MACRO name -> {size, site, pins} parsed from a cell LEF."""
    macros: dict[str, dict] = {}
    mac = pin = None
    for line in path.read_text().splitlines():
        tok = line.replace(";", " ").split()
        if not tok:
            continue
        if tok[0] == "MACRO" and len(tok) > 1:
            mac = macros.setdefault(tok[1], {"size": None, "site": None, "pins": []})
            pin = None
        elif mac is None:
            continue
        elif tok[0] == "PIN" and len(tok) > 1:
            pin = {"name": tok[1], "direction": None, "use": "SIGNAL"}
            mac["pins"].append(pin)
        elif tok[0] == "END" and len(tok) > 1 and pin is not None and tok[1] == pin["name"]:
            pin = None
        elif pin is not None and tok[0] == "DIRECTION":
            pin["direction"] = tok[1]
        elif pin is not None and tok[0] == "USE":
            pin["use"] = tok[1]
        elif pin is None and tok[0] == "SIZE" and len(tok) >= 4:
            mac["size"] = (float(tok[1]), float(tok[3]))
        elif pin is None and tok[0] == "SITE" and len(tok) > 1:
            mac["site"] = tok[1]
    return macros


def macro(cell: str, lef: Path | None = None, tlef: Path | None = None) -> KitMacro:
    """The kit cell ``cell`` (e.g. ``nand2_1`` or its full name) as its LEF describes it."""
    name = full_name(cell)
    lef = Path(lef or kit_lef())
    try:
        m = _macros(lef).get(name)
        sites = _sites(Path(tlef or techlef()))
    except OSError as exc:
        raise KitError(f"{exc.filename}: cannot read ({exc.strerror})") from None
    if m is None or m["size"] is None:
        raise KitError(f"{lef}: no MACRO {name} with a SIZE")
    if m["site"] not in sites:
        raise KitError(f"{lef}: MACRO {name} names SITE {m['site']}, not in {tlef or techlef()}")
    return KitMacro(name, m["size"][0], m["size"][1], m["site"], sites[m["site"]],
                    tuple((p["name"], p["direction"], p["use"]) for p in m["pins"]))


def output_pin(cell: str) -> str:
    """The kit cell's single signal output, from the LEF's DIRECTION OUTPUT."""
    outs = macro(cell).outputs
    if len(outs) != 1:
        raise KitError(f"{kit_lef()}: {full_name(cell)} has {len(outs)} signal outputs ({outs}), expected one")
    return outs[0]


@gate("kit-width", "a library cell at most as many sites as the kit's hd cell of the same function")
def within_kit_width(our_sites: int, peer: KitMacro) -> bool:
    return our_sites <= peer.sites
