"""The cells Udvolt builds: source, role, pins; the logic is the cell's Verilog model."""
from __future__ import annotations

import os
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELLS_DIR = ROOT / "cells"


@dataclass(frozen=True)
class CellSpec:
    name: str
    role: str = "logic"                # logic, tap, fill
    sites: int | None = None           # fixed width for tap and fill
    inputs: tuple = ()
    outputs: tuple = ()
    kit_peer: str | None = None        # sky130_fd_sc_hd cell of the same drive
    tags: tuple = field(default_factory=tuple)
    vddl: float | None = None          # the VDDL a VDDL-domain cell is specified (and checked) at
    vddl_inputs: tuple = ()            # inputs that swing 0..VDDL
    clock: str | None = None           # a sequential cell's clock (latch: its enable) input

    @property
    def shifter(self) -> bool:
        return "shifter" in self.tags

    @property
    def rival(self) -> bool:
        """A rival topology (issue 9): measured and reported beside the product shifters, never gated."""
        return "rival" in self.tags

    @property
    def isolation(self) -> bool:
        return "isolation" in self.tags

    @property
    def sequential(self) -> bool:
        """A latch or flip-flop (issue 18): checked by the clocked bench (characterise/sequential.py),
        no Liberty and not in the two-domain block before issue 20."""
        return "sequential" in self.tags

    @property
    def cdl(self) -> Path:
        return CELLS_DIR / f"{self.name}.cdl"

    @property
    def verilog(self) -> Path:
        return CELLS_DIR / f"{self.name}.v"


CELLS: list[CellSpec] = (
    [CellSpec(f"udvolt_inv_{d}", inputs=("A",), outputs=("Y",),
              kit_peer=f"sky130_fd_sc_hd__inv_{d}") for d in (1, 2, 4)]
    + [CellSpec(f"udvolt_buf_{d}", inputs=("A",), outputs=("X",),
                kit_peer=f"sky130_fd_sc_hd__buf_{d}") for d in (1, 2, 4)]
    + [CellSpec(f"udvolt_{g}_{d}", inputs=("A", "B"), outputs=("Y",),
                kit_peer=f"sky130_fd_sc_hd__{g}_{d}") for g in ("nand2", "nor2") for d in (1, 2)]
    + [CellSpec(f"udvolt_mux2_{d}", inputs=("A0", "A1", "S"), outputs=("X",),
                kit_peer=f"sky130_fd_sc_hd__mux2_{d}") for d in (1, 2)]
    # three-input and complex gates, and the non-inverting two-input gates
    + [CellSpec(f"udvolt_{g}_{d}", inputs=ins, outputs=(out,), kit_peer=f"sky130_fd_sc_hd__{g}_{d}")
       for g, ins, out in (("nand3", ("A", "B", "C"), "Y"), ("nor3", ("A", "B", "C"), "Y"),
                           ("a21oi", ("A1", "A2", "B1"), "Y"), ("o21ai", ("A1", "A2", "B1"), "Y"),
                           ("and2", ("A", "B"), "X"), ("or2", ("A", "B"), "X")) for d in (1, 2)]
    + [CellSpec(f"udvolt_{g}_1", inputs=("A", "B"), outputs=(out,), kit_peer=f"sky130_fd_sc_hd__{g}_1")
       for g, out in (("xor2", "X"), ("xnor2", "Y"))]
    # isolation clamps: X held low (isolo) or high (isohi) while SLEEP is high
    + [CellSpec(f"udvolt_iso{k}_{d}", inputs=("A", "SLEEP"), outputs=("X",),
                kit_peer=f"sky130_fd_sc_hd__lpflow_inputiso{p}p_1" if d == 1 else None,
                tags=("isolation",)) for k, p in (("lo", 0), ("hi", 1)) for d in (1, 2)]
    # level shifters with an enable: X = A & EN, clamped low while EN is low
    + [CellSpec(f"udvolt_lsdcvs_en_{d}", inputs=("A", "EN"), outputs=("X",), tags=("enabled_shifter",),
                vddl=0.4, vddl_inputs=("A",)) for d in (1, 2)]
    + [CellSpec("udvolt_tiehi", outputs=("HI",)),
       CellSpec("udvolt_tielo", outputs=("LO",)),
       CellSpec("udvolt_tap", role="tap", sites=1)]
    + [CellSpec(f"udvolt_fill_{n}", role="fill", sites=n) for n in (1, 2, 4)]
    + [CellSpec(f"udvolt_lsdcvs_{d}", inputs=("A",), outputs=("X",),
                kit_peer=f"sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_{d}", tags=("shifter",))
       for d in (1, 2, 4)]
    # rival shifter topologies (issue 9), sized as udvolt_lsdcvs_<d>: conventional cross-coupled,
    # and DCVS with the diode limiters only
    + [CellSpec(f"udvolt_{t}_{d}", inputs=("A",), outputs=("X",),
                kit_peer=f"sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_{d}", tags=("shifter", "rival"))
       for d in (1, 2) for t in ("lscc", "lsdiode")]
)

# Sequential cells (issue 18): CDL written apart from the layout and a Verilog model each, checked on their extracted
# netlist by the clocked bench in `make sim`; no Liberty and not in the two-domain block before issue 20.
SEQUENTIAL: tuple[CellSpec, ...] = (
    CellSpec("udvolt_dlxtp_1", inputs=("D", "GATE"), outputs=("Q",), clock="GATE",
             kit_peer="sky130_fd_sc_hd__dlxtp_1", tags=("sequential",)),
    CellSpec("udvolt_dfxtp_1", inputs=("CLK", "D"), outputs=("Q",), clock="CLK",
             kit_peer="sky130_fd_sc_hd__dfxtp_1", tags=("sequential",)),
)
CELLS += list(SEQUENTIAL)

BY_NAME = {c.name: c for c in CELLS}
SEQUENTIAL_BY_NAME = {c.name: c for c in SEQUENTIAL}


def spec(name: str) -> CellSpec:
    try:
        return BY_NAME[name]
    except KeyError:
        raise KeyError(f"no cell {name}; known: {', '.join(BY_NAME)}") from None


def jobs() -> int:
    """Parallel jobs: UDVOLT_JOBS, else the cores this process may run on (taskset counts)."""
    return int(os.environ.get("UDVOLT_JOBS", len(os.sched_getaffinity(0)) or 2))
