"""LEF versus layout: each LEF pin lies on a same-named label and on drawn
shapes of its layer in the cell's GDS, and the LEF SIZE equals the cell's
boundary (areaid.standardc).

    python -m udvolt.verify.lef_layout LEF GDSDIR     # one line per cell, rc 1 on a fault

Also holds the small LEF reader the pin-access check and the block flow use.
"""
from __future__ import annotations

import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..gates import gate
from ..rules import gds_layer

EPS = 1e-6


class LefError(Exception):
    """A LEF that cannot be read; the message names file and line."""


@dataclass
class LefPin:
    name: str
    direction: str = "INPUT"
    use: str = "SIGNAL"
    rects: list = field(default_factory=list)     # [(layer, (x0, y0, x1, y1))]


@dataclass
class LefMacro:
    name: str
    size: tuple | None = None
    cls: str = ""
    pins: dict = field(default_factory=dict)      # name -> LefPin
    obs: list = field(default_factory=list)       # [(layer, rect)]

    @property
    def signal_pins(self) -> list[LefPin]:
        return [p for p in self.pins.values() if p.use == "SIGNAL"]


def read_lef(path: Path) -> dict[str, LefMacro]:
    """MACROs of a LEF with their SIZE, CLASS, pins (rects per layer) and OBS."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise LefError(f"{path}: cannot read ({exc.strerror})") from None
    macros: dict[str, LefMacro] = {}
    mac = pin = None
    in_obs = False
    layer = None
    for n, line in enumerate(lines, 1):
        tok = line.replace(";", " ").split()
        if not tok:
            continue
        try:
            if tok[0] == "MACRO":
                mac = macros[tok[1]] = LefMacro(tok[1])
                pin, in_obs = None, False
            elif mac is None:
                continue
            elif tok[0] == "END" and len(tok) > 1 and tok[1] == mac.name:
                mac = None
            elif tok[0] == "PIN":
                pin = mac.pins[tok[1]] = LefPin(tok[1])
            elif tok[0] == "END" and pin is not None and len(tok) > 1 and tok[1] == pin.name:
                pin = None
            elif tok[0] == "OBS":
                in_obs = True
            elif tok[0] == "END" and in_obs and len(tok) == 1:
                in_obs = False
            elif tok[0] == "LAYER":
                layer = tok[1]
            elif tok[0] == "RECT":
                r = tuple(float(v) for v in tok[1:5])
                if len(r) != 4:
                    raise ValueError("RECT needs four numbers")
                if pin is not None:
                    pin.rects.append((layer, r))
                elif in_obs:
                    mac.obs.append((layer, r))
            elif pin is not None and tok[0] == "DIRECTION":
                pin.direction = tok[1]
            elif pin is not None and tok[0] == "USE":
                pin.use = tok[1]
            elif pin is None and not in_obs and tok[0] == "SIZE":
                mac.size = (float(tok[1]), float(tok[3]))
            elif pin is None and not in_obs and tok[0] == "CLASS":
                mac.cls = " ".join(tok[1:])
        except (IndexError, ValueError) as exc:
            raise LefError(f"{path}:{n}: cannot read {line.strip()!r} ({exc})") from None
    return macros


def _contains(r, x, y) -> bool:
    return r[0] - EPS <= x <= r[2] + EPS and r[1] - EPS <= y <= r[3] + EPS


def _uncovered(rect, shapes) -> float:
    """Area of ``rect`` not covered by the union of ``shapes`` (gdstk polygons)."""
    import gdstk
    r = gdstk.rectangle(rect[:2], rect[2:])
    rest = gdstk.boolean(r, shapes, "not", precision=1e-4) if shapes else [r]
    return sum(p.area() for p in rest)


def check_cell(mac: LefMacro, gds: Path) -> list[str]:
    """Faults of one cell: empty when every pin and the size agree with the GDS."""
    import gdstk
    lib = gdstk.read_gds(str(gds))
    cells = {c.name: c for c in lib.cells}
    if mac.name not in cells:
        return [f"{gds}: no cell {mac.name}"]
    cell = cells[mac.name]
    polys = cell.get_polygons()
    labels = cell.get_labels()
    faults = []
    bl, bd = gds_layer("areaid", "standardc")
    bound = [p for p in polys if (p.layer, p.datatype) == (bl, bd)]
    if not bound:
        faults.append(f"{mac.name}: no areaid.standardc boundary in {gds.name}")
    else:
        (x0, y0), (x1, y1) = bound[0].bounding_box()
        if mac.size is None or abs(mac.size[0] - (x1 - x0)) > EPS or abs(mac.size[1] - (y1 - y0)) > EPS \
                or abs(x0) > EPS or abs(y0) > EPS:
            faults.append(f"{mac.name}: LEF SIZE {mac.size} != boundary "
                          f"({x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f})")
    for pin in mac.pins.values():
        if not pin.rects:
            faults.append(f"{mac.name}.{pin.name}: LEF pin has no RECT")
        for layer in sorted({lay for lay, _ in pin.rects}):
            rects = [r for lay, r in pin.rects if lay == layer]
            dl, dd = gds_layer(layer, "drawing")
            shapes = [p for p in polys if (p.layer, p.datatype) == (dl, dd)]
            for r in rects:
                a = _uncovered(r, shapes)
                if a > 1e-6:
                    faults.append(f"{mac.name}.{pin.name}: {layer} RECT {r} lies off the drawn {layer} "
                                  f"({a:.4f} um2 uncovered)")
        # the label sits on the pin's li1 (signal pins) or on its one layer (rails, the VDDL bar)
        layers = [lay for lay, _ in pin.rects]
        layer = "li1" if "li1" in layers else (layers[0] if layers else None)
        if layer is None:
            continue
        rects = [r for lay, r in pin.rects if lay == layer]
        tags = {gds_layer(layer, "label"), gds_layer(layer, "pin")}
        on = [lb for lb in labels if lb.text == pin.name and (lb.layer, lb.texttype) in tags
              and any(_contains(r, *lb.origin) for r in rects)]
        if not on:
            faults.append(f"{mac.name}.{pin.name}: no {layer} label '{pin.name}' on the LEF pin's {layer} RECTs")
    return faults


@gate("lef-matches-layout", "every LEF pin RECT wholly on drawn shapes of its layer (under 1e-6 um2 "
      "uncovered) with its label on it, and SIZE equal to the areaid.standardc boundary (within 1e-6 um)")
def lef_matches_layout(faults: list[str]) -> bool:
    return not faults


def check_lef(lef: Path, gds_dir: Path, names=None) -> dict[str, list[str]]:
    """{cell: faults} for every MACRO of ``lef`` (or those named), GDS from ``gds_dir/<cell>.gds``."""
    macros = read_lef(lef)
    out = {}
    for name in names or sorted(macros):
        if name not in macros:
            out[name] = [f"{lef}: no MACRO {name}"]
            continue
        gds = Path(gds_dir) / f"{name}.gds"
        out[name] = check_cell(macros[name], gds) if gds.is_file() else [f"{gds}: missing"]
    return out


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) < 2:
        raise SystemExit("usage: python -m udvolt.verify.lef_layout LEF GDSDIR [cell ...]")
    try:
        res = check_lef(Path(argv[0]), Path(argv[1]), argv[2:] or None)
    except LefError as exc:
        raise SystemExit(f"lef_layout: {exc}")
    bad = 0
    for name, faults in res.items():
        ok = lef_matches_layout(faults)
        print(f"[lef]   {name:16s} {'ok' if ok else 'FAIL: ' + '; '.join(faults)}")
        bad += not ok
    raise SystemExit(1 if bad else 0)


if __name__ == "__main__":
    main()
