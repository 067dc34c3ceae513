"""Expected logic comes from each cell's Verilog model, simulated in iverilog."""
import pytest

from udvolt.characterise.verilog_truth import VerilogModelError, model_function, truth_table
from udvolt.library import CELLS, spec


def test_inverter_and_buffer_models():
    inv = spec("udvolt_inv_1")
    assert truth_table(inv.verilog, inv.name, ["A"], ["Y"]) == {(0,): {"Y": 1}, (1,): {"Y": 0}}
    ls = spec("udvolt_lsdcvs_4")
    f = model_function(ls.verilog, ls.name, ["A"], ["X"])
    assert f({"A": 1}) == {"X": 1} and f({"A": 0}) == {"X": 0}


def test_tie_models():
    assert truth_table(spec("udvolt_tiehi").verilog, "udvolt_tiehi", [], ["HI"]) == {(): {"HI": 1}}
    assert truth_table(spec("udvolt_tielo").verilog, "udvolt_tielo", [], ["LO"]) == {(): {"LO": 0}}


def test_a_wrong_model_is_seen(cases):
    t = truth_table(cases / "verilog" / "wrong_inv.v", "wrong_inv", ["A"], ["Y"])
    assert t[(1,)] == {"Y": 1}  # not an inverter: a logic check against it would fail


def test_an_undriven_output_is_refused(cases):
    with pytest.raises(VerilogModelError, match="undriven.v"):
        truth_table(cases / "verilog" / "undriven.v", "undriven", ["A"], ["Y"])


# a latch or flip-flop has no truth table (its model's Q is x until a capture): its model is run
# on the clocked bench's stimulus instead (tests/test_sequential.py)
@pytest.mark.parametrize("c", [c for c in CELLS if c.role == "logic" and not c.sequential], ids=lambda c: c.name)
def test_every_logic_cell_has_a_model_with_its_pins(c):
    t = truth_table(c.verilog, c.name, list(c.inputs), list(c.outputs))
    assert len(t) == 2 ** len(c.inputs)
