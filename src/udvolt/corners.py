"""One source of truth for the process corners and the kit's location.

Every bench, sweep, report, characteriser and test asks this module for a
corner's kit model section, temperature, supplies and Liberty name, and for
where the kit lies.  Nothing else types a corner or a kit path.

Corner names in this kit's model parameters
(libs.tech/combined/continuous/parameters_fet_*.spice): ``fs`` is the
slow-nfet, fast-pfet corner and ``sf`` the fast-nfet, slow-pfet corner
(../shared/notes/sky130-thresholds.md).  The paper's weak-nfet corner (slow
n-MOS, fast p-MOS, -25 C) is therefore ``fs`` at -25 C here.
"""
from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Corner:
    name: str          # key used by benches and reports, e.g. "fs_m25"
    section: str       # kit model section in sky130.lib.spice
    temp_c: float
    vddh: float        # V
    vddl: float        # V, the low supply the shifters are specified at
    liberty: str       # Liberty library suffix (the kit's naming)
    why: str           # what the corner stands for

    @property
    def label(self) -> str:
        return f"{self.section}/{self.temp_c:g}C"


def _lib(section: str, temp: float, vddh: float) -> str:
    t = f"n{-temp:g}" if temp < 0 else f"{temp:g}".rjust(3, "0")
    return f"{section}_{t}C_{str(f'{vddh:.2f}').replace('.', 'v')}"


def _c(name, section, temp, vddh, vddl, why) -> Corner:
    return Corner(name, section, float(temp), vddh, vddl, _lib(section, temp, vddh), why)


# The shifter corners of issue 6 (VDDH 1.8 V, VDDL 0.4 V) and the row cells'
# characterisation corners (supplies as the kit's Liberty names them).
CORNERS: dict[str, Corner] = {c.name: c for c in (
    _c("tt", "tt", 27, 1.8, 0.4, "typical"),
    _c("sf_m25", "sf", -25, 1.8, 0.4, "fast nfet, slow pfet, cold: the acceptance as first written"),
    _c("fs_m25", "fs", -25, 1.8, 0.4, "slow nfet, fast pfet, cold: the paper's weak-nfet corner"),
    _c("sf_125", "sf", 125, 1.8, 0.4, "fast nfet, slow pfet, hot: the paper's opposite corner"),
    _c("ss_100", "ss", 100, 1.8, 0.4, "slow, hot"),
    _c("ff_m40", "ff", -40, 1.8, 0.4, "fast, cold"),
    _c("fs_125", "fs", 125, 1.8, 0.4, "slow nfet, fast pfet, hot: the leakiest pull-ups"),
    # row-cell logic, delay and Liberty corners; VDDL: the level shifters' input
    # swing in the Liberty (voltage_map VDDL): 0.4 V, except at ff/-40 with VDDH
    # 1.95 V, where 0.4 V does not convert within 4 us at the largest table load
    # (X reaches 0.98 V) and 0.45 V, the lowest 50 mV step that does, is stated
    _c("tt_025C_1v80", "tt", 25, 1.8, 0.4, "row cells: typical"),
    _c("ss_100C_1v60", "ss", 100, 1.6, 0.4, "row cells: slow"),
    _c("ff_n40C_1v95", "ff", -40, 1.95, 0.45, "row cells: fast"),
)}

# Where each corner set is required (issue 6): at each of these `make shifter-accept`
# holds every product drive to converting within every half period (both levels within
# 5 % of the rails) and settling within 5 us after each edge (a point that fails is an
# UNMET.md row), and to settling within the 50 us held step; the others are reported.
SHIFTER_REQUIRED = ("tt", "sf_m25", "fs_m25", "sf_125")
SHIFTER_REPORTED = ("ss_100", "ff_m40", "fs_125")
SHIFTER_ALL = SHIFTER_REQUIRED + SHIFTER_REPORTED
# issue 9: the VDDL sweep of every shifter topology (make sweep): the paper's three
# process-temperature corners (tt/27, fs/-25, sf/125) and sf/-25 as the acceptance names it
SWEEP = ("tt", "fs_m25", "sf_125", "sf_m25")
# issue 9: the mismatch Monte Carlo (make mc) runs at this corner, with its kit section's
# mismatch twin (``<section>_mm``: MC_MM_SWITCH=1 in sky130.lib.spice)
MC = "tt"
# the row cells' logic check and delay bench: a typical and a slow corner
ROW_SIM = ("tt_025C_1v80", "ss_100C_1v60")
LIBERTY = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
TNOM = 25
# every bench's gmin (S, ngspice's default is 1e-12); GMIN_CHECK_S: a lower value a check
# runs at to show a result rests on the devices, not on gmin
GMIN_S = 1e-15
GMIN_CHECK_S = 1e-17
# the Liberty leakage operating points: at 1e-15 S each node at 1.8 V carries 3e-6 nW through
# gmin, as much as the kit's smallest leakage entries; at LEAKAGE_GMIN_S it is 3e-10 nW, and the
# check (characterise/liberty.py gmin_check) runs again at LEAKAGE_GMIN_CHECK_S (at 1e-18 S
# udvolt_tiehi's open output, held at VDDH by its pfet, drew more through gmin at ff/-40 than the
# cell leaks)
LEAKAGE_GMIN_S = 1e-19
LEAKAGE_GMIN_CHECK_S = 1e-21


def corner(name: str) -> Corner:
    """The corner ``name``; ``"section@temp"`` gives an ad-hoc one at 1.8 V."""
    if name in CORNERS:
        return CORNERS[name]
    if "@" in name:
        sec, temp = name.split("@", 1)
        return _c(name, sec, float(temp), 1.8, 0.4, "ad hoc")
    raise KeyError(f"unknown corner {name!r}; known: {', '.join(CORNERS)} or 'section@temp'")


# --------------------------------------------------------------------------
# the kit's location

def pdk_root() -> Path:
    """$PDK_ROOT (the folder holding sky130A)."""
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_dir() -> Path:
    return pdk_root() / os.environ.get("PDK", "sky130A")


def model_lib() -> Path:
    return kit_dir() / "libs.tech/combined/sky130.lib.spice"


def kit_lib_dir(lib: str = "sky130_fd_sc_hd") -> Path:
    return kit_dir() / "libs.ref" / lib


def kit_spice(lib: str = "sky130_fd_sc_hd") -> Path:
    return kit_lib_dir(lib) / "spice" / f"{lib}.spice"


def kit_lef(lib: str = "sky130_fd_sc_hd") -> Path:
    return kit_lib_dir(lib) / "lef" / f"{lib}.lef"


# The combined library's sections end with the legacy discrete models (RF, vpp caps,
# SONOS, SRAM: corners/*, rescap/*), which no udvolt or kit logic cell instances and
# which take ngspice ~25 s of CPU to parse against ~0.2 s for the rest (measured).
LEGACY_MODEL_DIRS = ("corners/", "rescap/")


def model_section(section: str) -> Path:
    """A file that includes the kit's own model files of one section of
    sky130.lib.spice (its .param lines and its continuous/ includes, read from
    the kit at run time, absolute paths), without the legacy discrete models.
    Written once per kit and section into cache_root()/models, outside the repo."""
    import hashlib
    from .staging import write_text_atomic
    lib = model_lib()
    text = lib.read_text()
    body, inside = [], False
    for line in text.splitlines():
        tok = line.split()
        if tok[:2] == [".lib", section]:
            inside = True
            continue
        if inside and tok[:1] == [".endl"]:
            break
        if not inside or not tok or line.startswith("*"):
            continue
        if tok[0].lower() == ".include":
            rel = tok[1].strip('"')
            if rel.startswith(LEGACY_MODEL_DIRS):
                continue
            line = f'.include "{lib.parent / rel}"'
        body.append(line)
    if not inside or not any(b.startswith(".include") for b in body):
        raise KeyError(f"{lib}: no section .lib {section} with model includes")
    out_text = "\n".join([f"* section {section} of {lib} without {', '.join(LEGACY_MODEL_DIRS)}"]
                         + body) + "\n"
    key = hashlib.sha256(out_text.encode()).hexdigest()[:12]
    out = cache_root() / "models" / f"sky130_{section}_{key}.spice"
    if not out.exists():
        write_text_atomic(out, out_text)
    return out


def cache_root() -> Path:
    """$UDVOLT_CACHE, else ~/.cache/udvolt: what outlives a build and a clone
    (the model sections, the Liberty simulations), each in its own folder."""
    return Path(os.environ.get("UDVOLT_CACHE", Path.home() / ".cache" / "udvolt"))


def spice_header(c: Corner | str, include: Path, title: str, *, mismatch: bool = False) -> list[str]:
    """The ngspice plumbing every bench shares: models, netlist, scale, temperature.
    ``mismatch``: the kit's mismatch section of the corner (``tt_mm`` etc.: the
    library sets MC_MM_SWITCH=1, and every device instance draws its own AGAUSS
    threshold offset, scaled by 1/sqrt(W L mult), when ngspice parses it)."""
    c = corner(c) if isinstance(c, str) else c
    return [
        f"* {title} ({c.label}{', mismatch' if mismatch else ''})",
        f'.include "{model_section(c.section + ("_mm" if mismatch else ""))}"',
        f'.include "{include}"',
        ".option scale=1e-6",
        f".temp {c.temp_c:g}",
        f".options tnom={TNOM}",
        # KLU: the same solution as the default sparse solver (Liberty entries within 4e-5, most
        # identical) at 0.7-0.8x the run time on these benches (reports/ci_cost.md)
        ".option klu",
        # ngspice's default gmin (1e-12 S from every node to ground) set the low-leakage
        # states' leakage (1.3-160x too high) and held an undriven node at a voltage of its
        # own; GMIN_S is small enough that lowering it further moves no leakage (GMIN_CHECK_S)
        f".option gmin={GMIN_S:g}",
    ]


def kit_gds(lib: str) -> Path:
    """The kit library's GDS: under sky130A/libs.ref, or beside sky130A in
    $PDK_ROOT where an install keeps a library apart (sky130_fd_sc_hdll here)."""
    for p in (kit_lib_dir(lib) / "gds" / f"{lib}.gds", pdk_root() / lib / "gds" / f"{lib}.gds"):
        if p.is_file():
            return p
    raise FileNotFoundError(f"no GDS of {lib} under {kit_dir() / 'libs.ref'} or {pdk_root()}")
