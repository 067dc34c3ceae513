"""Fold devices to the row's diffusion height.

A device of width W becomes nf equal fingers of W/nf, each no taller than the
row allows and on the manufacturing grid, so that LVS sums them back to W.
Ratios are kept: devices of one stage fold to the same finger count (their
gates line up), and a 3:1 pair folds as 3 against 1, never to a symmetric pair.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from .netlist import Device
from .template import GRID


@dataclass(frozen=True)
class Finger:
    device: Device
    index: int
    w: float


def _on_grid(v: float) -> bool:
    return abs(v / GRID - round(v / GRID)) < 1e-6


def min_fingers(w: float, w_max: float) -> int:
    return max(1, math.ceil(w / w_max - 1e-9))


def finger_count(widths_and_limits: list[tuple[float, float]], w_min: float) -> int:
    """The smallest common finger count that fits every (W, W_max) pair and
    keeps every finger on grid and at least w_min wide."""
    nf = max(min_fingers(w, lim) for w, lim in widths_and_limits)
    for n in range(nf, nf + 16):
        if all(_on_grid(w / n) and w / n + 1e-9 >= w_min for w, _ in widths_and_limits):
            return n
    raise ValueError(f"no finger count from {nf} keeps widths {widths_and_limits} on the {GRID} um grid")


def fold_device(device: Device, nf: int) -> list[Finger]:
    w = round(device.w / nf, 4)
    return [Finger(device, i, w) for i in range(nf)]
