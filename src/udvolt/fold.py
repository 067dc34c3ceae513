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


class FoldError(ValueError):
    """No equal-finger fold fits: the message names the limits and the widths that fit."""


def _fits(w: float, n: int, w_max: float, w_min: float) -> bool:
    return _on_grid(w / n) and w / n + 1e-9 >= w_min and w / n <= w_max + 1e-9


def finger_count(widths_and_limits: list[tuple[float, float]], w_min: float, equal: bool = False) -> int:
    """The finger count of a device (or the common count of a stage's devices)
    folded to its W_max. Equal on-grid fingers first, at the smallest count
    that gives them (every count up to the one of minimum-width fingers is
    tried); when no equal fold exists, a single device (unless ``equal``) takes
    the fewest fingers that fit, and fold_device makes them differ by one grid
    step (LVS adds parallel widths). FoldError names the limits and the
    nearest widths that fold when even that cannot keep w_min."""
    nf = max(min_fingers(w, lim) for w, lim in widths_and_limits)
    most = min(math.floor(w / w_min + 1e-9) for w, _ in widths_and_limits)
    for n in range(nf, most + 1):
        if all(_fits(w, n, lim, w_min) for w, lim in widths_and_limits):
            return n
    if len(widths_and_limits) == 1:
        (w, lim), = widths_and_limits
        if not equal and nf <= most:
            return nf
        raise FoldError(f"W={w:g} does not split into {'equal ' if equal else ''}fingers of {w_min:g} to "
                        f"{lim:g} um (the row's diffusion height) on the {GRID} um grid; "
                        f"{foldable_near(w, lim, w_min)}")
    raise FoldError("no common count of equal fingers on the " + f"{GRID} um grid fits "
                    + ", ".join(f"W={w:g} (fingers {w_min:g} to {lim:g} um)" for w, lim in widths_and_limits))


def finger_widths(w: float, nf: int) -> list[float]:
    """nf on-grid finger widths that sum to w: equal where w/nf is on the
    grid, else the first ones one grid step wider than the rest."""
    steps = round(w / GRID)
    base, extra = divmod(steps, nf)
    return [round((base + (1 if k < extra else 0)) * GRID, 4) for k in range(nf)]


def foldable(w: float, w_max: float, w_min: float) -> int | None:
    """The fewest fingers w_min..w_max on grid that make w (equal, or one grid
    step apart), or None."""
    nf, most = min_fingers(w, w_max), math.floor(w / w_min + 1e-9)
    return nf if nf <= most else None


def foldable_near(w: float, w_max: float, w_min: float) -> str:
    """The nearest widths below and above w that fold, as 'widths that fold:
    a (n x f) or b (m x g)'."""
    steps = round(w / GRID)
    out = []
    for sign in (-1, 1):
        for k in range(1, steps):
            v = round((steps + sign * k) * GRID, 4)
            n = foldable(v, w_max, w_min) if v + 1e-9 >= w_min else None
            if n:
                ws = finger_widths(v, n)
                out.append(f"{v:g} ({n} x {ws[0]:g})" if len(set(ws)) == 1 else f"{v:g} ({n} fingers)")
                break
    return "widths that fold: " + " or ".join(out) if out else "no width near it folds"


def fold_device(device: Device, nf: int) -> list[Finger]:
    return [Finger(device, i, w) for i, w in enumerate(finger_widths(device.w, nf))]
