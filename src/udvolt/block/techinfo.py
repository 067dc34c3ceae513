"""Routing-layer pitches and offsets as the kit's tech LEF states them."""
from __future__ import annotations

from functools import lru_cache

from ..kit import techlef


@lru_cache(maxsize=None)
def routing_layers() -> dict[str, tuple[float, float]]:
    """{layer: (pitch, offset)} of every ROUTING layer, in LEF order (first value of each)."""
    out, cur, routing, pitch, offset = {}, None, False, None, None
    for line in techlef().read_text().splitlines():
        tok = line.replace(";", " ").split()
        if not tok:
            continue
        if tok[0] == "LAYER" and len(tok) == 2 and cur is None:
            cur, routing, pitch, offset = tok[1], False, None, None
        elif cur and tok[0] == "TYPE":
            routing = tok[1] == "ROUTING"
        elif cur and tok[0] == "PITCH":
            pitch = float(tok[1])
        elif cur and tok[0] == "OFFSET":
            offset = float(tok[1])
        elif cur and tok[0] == "END" and len(tok) > 1 and tok[1] == cur:
            if routing and pitch is not None:
                out[cur] = (pitch, offset if offset is not None else pitch / 2)
            cur = None
    return out
