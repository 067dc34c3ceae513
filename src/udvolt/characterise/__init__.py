"""Simulation and characterisation of udvolt cells (ngspice, sky130A)."""
from .sim import (
    DEFAULT_PORT_MAP,
    DcResult,
    DelayResult,
    LogicResult,
    SimError,
    VectorResult,
    count_devices,
    delay,
    digitise,
    kit_area,
    kit_netlist,
    logic_check,
    shorts_and_devices,
    subckt_ports,
)

__all__ = [
    "DEFAULT_PORT_MAP", "DcResult", "DelayResult", "LogicResult", "SimError",
    "VectorResult", "count_devices", "delay", "digitise", "kit_area", "kit_netlist",
    "logic_check", "shorts_and_devices", "subckt_ports",
]
