"""Run by the klayout Python ($PYTHON_EXE): is any of our cells equal to a kit cell?

    python xor_cells.py SPEC.json OUT.json

SPEC: {"ours": [gds, ...], "kit": [gds, ...], "layers": [[l, d], ...]}.
For each of our top cells and each cell of each kit library: both are flattened,
their lower-left bounding-box corners moved to the origin, and the named layers
XORed in each of the eight orientations.  A pair whose per-layer areas or box
sizes differ cannot XOR to nothing, so only pairs that agree there are XORed.
OUT: {"pairs": n_compared, "xored": n_xored, "equal": [[ours, kit, orientation], ...]}.
"""
import json
import sys

import klayout.db as db

ORIENTS = [(r, m) for m in (False, True) for r in (0, 1, 2, 3)]


def cell_shapes(layout, cell, layers):
    regs = []
    for l, d in layers:
        li = layout.find_layer(l, d)
        r = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
        regs.append(r.merged())
    box = db.Region()
    for r in regs:
        box += r
    return regs, box.bbox()


def load(path, layers, tops_only):
    ly = db.Layout()
    ly.read(path)
    cells = ly.top_cells() if tops_only else [c for c in ly.each_cell()]
    out = []
    for c in cells:
        regs, bb = cell_shapes(ly, c, layers)
        if bb.empty():
            continue
        shifted = [r.moved(-bb.left, -bb.bottom) for r in regs]
        out.append({"name": c.name, "regs": shifted, "w": bb.width(), "h": bb.height(),
                    "areas": [r.area() for r in regs]})
    return out


def oriented(regs, w, h, rot, mirror):
    t = db.ICplxTrans(1.0, 90.0 * rot, mirror, 0, 0)
    moved = [r.transformed(t) for r in regs]
    box = db.Region()
    for r in moved:
        box += r
    bb = box.bbox()
    return [r.moved(-bb.left, -bb.bottom) for r in moved]


def main(spec_path, out_path):
    spec = json.load(open(spec_path))
    layers = [tuple(x) for x in spec["layers"]]
    ours = [c for g in spec["ours"] for c in load(g, layers, True)]
    kit = [c for g in spec["kit"] for c in load(g, layers, False)]
    pairs = xored = 0
    equal = []
    for o in ours:
        for k in kit:
            pairs += 1
            if sorted((o["w"], o["h"])) != sorted((k["w"], k["h"])) or o["areas"] != k["areas"]:
                continue
            for rot, mir in ORIENTS:
                xored += 1
                regs = oriented(o["regs"], o["w"], o["h"], rot, mir)
                if all((a ^ b).is_empty() for a, b in zip(regs, k["regs"])):
                    equal.append([o["name"], k["name"], f"R{90 * rot}{'M' if mir else ''}"])
                    break
    json.dump({"ours": len(ours), "kit": len(kit), "pairs": pairs, "xored": xored, "equal": equal},
              open(out_path, "w"))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
