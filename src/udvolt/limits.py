"""The counted limits of synthesis, in one place: the work one cell may take.

Synthesis stops on a count of work, never on a clock. Three counts bound a
cell (``SynthWork`` counts them as the synthesiser goes, and the cell's
layout carries them: build/results/cells.json records them per cell):

- placements tried: placements handed to a router (each compact plan, each
  chain placement variant at each width, the stage placer's one);
- routing attempts: rounds of the negotiated router on a placement (the
  first routes every net, each later one the nets left in conflict); the
  stage router's one pass counts one;
- maze nodes expanded: nodes the A* searches took off their frontier.

A cell that reaches one stops with one line naming its file, line, the cell
and the count (``WorkLimitError``). The search's own shape (how many orders,
tracks, variants, widenings it may try) is bounded by the constants below
the three.
"""
from __future__ import annotations

from dataclasses import dataclass

from .gates import gate

# per cell, above every cell the project synthesises today (make bench's scaling bench,
# reports/synth_scaling.md, gives each library cell's counts): the library at most 3
# placements, 121 routing rounds and 417 776 maze nodes (udvolt_dfxtp_1, issue 18), an
# 80-device inverter chain 1, 3 and 21 961; make sizing's candidates were counted before
# issue 18's router (at most 520 net orders and 1 060 162 maze nodes, limits lifted)
MAX_PLACEMENTS = 64
MAX_ROUTE_ATTEMPTS = 640
MAX_MAZE_NODES = 1_300_000

# the search's shape
MAX_WIDEN = 3            # sites the router may add before it gives up
WIDEN_PLANS = 4          # compact plans retried at each wider spread (the best four)
COMPACT_ORDERS = 64      # gate-column orders of a compact cell (fewest diffusion breaks)
COMPACT_STATES = 20_000  # column states up to which the fewest breaks are searched exactly
COMPACT_VISITS = 4_000   # column states the greedy order search may visit past that
PC_TRACK_CHOICES = 12    # poly-contact track choices per compact order
MAX_SUBSET_CHAINS = 4    # n chains up to which every subset is a chain placement variant
NEGOTIATE_ROUNDS = 60    # negotiated-congestion rounds per placement (route.route_chains)
STALL_ROUNDS = 24        # rounds without fewer nets in conflict before a placement is given up
PLANS_PER_WIDTH = 2      # compact placements tried at one width before the next width
NET_SEARCH = 200_000     # nodes one net's search may visit
PIN_SEARCH = 5_000       # nodes a pin's search may visit: a pin is near its net or nowhere

# count name -> (the limit's constant here, what it counts)
COUNTS = {
    "placements": ("MAX_PLACEMENTS", "placements tried"),
    "route_attempts": ("MAX_ROUTE_ATTEMPTS", "routing attempts"),
    "maze_nodes": ("MAX_MAZE_NODES", "maze nodes expanded"),
}


class WorkLimitError(Exception):
    """A cell reached one of its counted limits."""


@gate("synthesis-work", "placements tried, routing attempts and maze nodes expanded per cell "
      "at most udvolt.limits MAX_PLACEMENTS, MAX_ROUTE_ATTEMPTS, MAX_MAZE_NODES")
def within_limit(used: int, limit: int) -> bool:
    """The verdict on one count of a cell's work against its limit."""
    return used <= limit


def limit_of(count: str) -> int:
    """The limit of a count, read from this module when asked (a test may set it)."""
    return globals()[COUNTS[count][0]]


@dataclass
class SynthWork:
    """What one cell's synthesis has used so far, checked against the limits."""
    cell: str
    path: str = ""
    line: int = 0
    placements: int = 0
    route_attempts: int = 0
    maze_nodes: int = 0

    def spend(self, count: str, n: int = 1):
        """Add n to a count; past its limit, stop the cell with one line."""
        used = getattr(self, count) + n
        setattr(self, count, used)
        limit = limit_of(count)
        if not within_limit(used, limit):
            where = f"{self.path}:{self.line}: " if self.path else ""
            raise WorkLimitError(f"{where}{self.cell}: synthesis stopped at its limit of {limit} "
                                 f"{COUNTS[count][1]} (udvolt.limits.{COUNTS[count][0]})")

    def left(self, count: str) -> int:
        """How much of a count may still be spent."""
        return limit_of(count) - getattr(self, count)

    def counts(self) -> dict[str, int]:
        return {k: getattr(self, k) for k in COUNTS}


def work_for(cell) -> SynthWork:
    """A fresh count for a netlist cell (udvolt.netlist.Subckt)."""
    return SynthWork(cell.name, str(cell.path or ""), cell.line or 0)

