"""LEF abstract: a SITE for the row and one MACRO per cell (pins, OBS, class)."""
from __future__ import annotations

from pathlib import Path

from ..staging import write_text_atomic
from ..template import ROW_H, SITE_NAME, SITE_W


# what a router must see: the routing layers and the cuts between them (a
# router's via must keep the cut spacing to the cell's own contacts: mcon.2)
LEF_LAYERS = ("li1", "mcon", "met1", "via", "met2")


def site_lef() -> str:
    return (f"SITE {SITE_NAME}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {SITE_W:.3f} BY {ROW_H:.3f} ;\nEND {SITE_NAME}\n")


def _rect(r) -> str:
    return "RECT " + " ".join(f"{v:.3f}" for v in r) + " ;"


def _uncovered(rects: set) -> list:
    """The rectangles not inside another of the set, sorted: the same obstruction in
    fewer lines (a router's fills and short segments lie inside the wires they join)."""
    rs = sorted(rects)
    return [a for a in rs if not any(b != a and b[0] <= a[0] and b[1] <= a[1] and b[2] >= a[2]
                                     and b[3] >= a[3] for b in rs)]


def macro_lef(layout) -> str:
    out = [f"MACRO {layout.name}",
           f"  CLASS {layout.lef_class} ;",
           f"  FOREIGN {layout.name} ;",
           "  ORIGIN 0.000 0.000 ;",
           f"  SIZE {layout.width:.3f} BY {layout.height:.3f} ;",
           "  SYMMETRY X Y ;",
           f"  SITE {SITE_NAME} ;"]
    pin_rects = set()
    # a signal pin's own net drawn in li1/met1/met2 belongs to its PORT, not to OBS:
    # as OBS it would block the router from the pin it connects to
    signal = {n for n, p in layout.pins.items() if p.use == "SIGNAL"}
    net_shapes = {}
    for s in layout.canvas.shapes():
        if s.purpose == "drawing" and s.layer in LEF_LAYERS and s.net in signal:
            net_shapes.setdefault(s.net, {}).setdefault(s.layer, set()).add((s.x0, s.y0, s.x1, s.y1))
    for name in sorted(layout.pins, key=lambda n: (layout.pins[n].use != "SIGNAL", n)):
        p = layout.pins[name]
        out += [f"  PIN {name}", f"    DIRECTION {p.direction} ;", f"    USE {p.use} ;"]
        if p.use in ("POWER", "GROUND"):
            out.append("    SHAPE ABUTMENT ;")
        out += ["    PORT"]
        layers = {p.layer: list(p.rects)}
        for layer, rects in net_shapes.get(name, {}).items():
            have = {tuple(round(v, 4) for v in r) for r in layers.get(layer, [])}
            layers.setdefault(layer, []).extend(sorted(r for r in rects if r not in have))
        for layer in LEF_LAYERS:
            if layer not in layers:
                continue
            out.append(f"      LAYER {layer} ;")
            for r in layers[layer]:
                out.append("        " + _rect(r))
                pin_rects.add((layer, tuple(round(v, 4) for v in r)))
        out += ["    END", f"  END {name}"]
    obs = {}
    for s in layout.canvas.shapes():
        if s.purpose == "drawing" and s.layer in LEF_LAYERS:
            key = (s.layer, (s.x0, s.y0, s.x1, s.y1))
            if key not in pin_rects:
                obs.setdefault(s.layer, []).append(key[1])
    if obs:
        out.append("  OBS")
        for layer in LEF_LAYERS:
            if layer in obs:
                out.append(f"    LAYER {layer} ;")
                out += ["      " + _rect(r) for r in _uncovered(set(obs[layer]))]
        out.append("  END")
    out.append(f"END {layout.name}")
    return "\n".join(out) + "\n"


def write_lef(layouts, path: Path, *, with_site: bool = True) -> Path:
    text = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    if with_site:
        text += [site_lef()]
    text += [macro_lef(l) for l in layouts]
    text.append("END LIBRARY\n")
    return write_text_atomic(Path(path), "\n".join(text))
