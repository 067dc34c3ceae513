"""The kit comparison reads sizes, sites and output pins from LEF files, not from names."""
import pytest

from udvolt import kit
from udvolt.library import CELLS


def test_made_up_lef_pins_by_direction(cases):
    m = kit.macro("made_up__inv_3", cases / "lef" / "made_up.lef", cases / "lef" / "made_up.tlef")
    assert m.outputs == ["A"] and m.inputs == ["X"]      # the names would have said the opposite
    assert m.sites == 4 and m.area == pytest.approx(1.84 * 2.72)
    two = kit.macro("made_up__two_outs", cases / "lef" / "made_up.lef", cases / "lef" / "made_up.tlef")
    assert two.outputs == ["Q", "QN"]


def test_missing_macro_is_named(cases):
    with pytest.raises(kit.KitError, match="no MACRO sky130_fd_sc_hd__nope"):
        kit.macro("nope", cases / "lef" / "made_up.lef", cases / "lef" / "made_up.tlef")


def test_every_kit_peer_has_one_output_and_our_inputs():
    peers = [c for c in CELLS if c.kit_peer]
    assert {c.kit_peer.split("__")[1] for c in peers} >= {"nand2_1", "nand2_2", "nor2_1", "nor2_2",
                                                           "mux2_1", "mux2_2"}
    for c in peers:
        m = kit.macro(c.kit_peer)
        assert m.sites * m.site_width == pytest.approx(m.width)
        if c.sequential:
            # the kit's latch and flip-flop mark their clock USE CLOCK, the data input USE SIGNAL
            assert m.pins_with("INPUT", "CLOCK") == [c.clock], c.name
            assert set(m.inputs) | {c.clock} == set(c.inputs), c.name
        elif not c.shifter:
            assert set(m.inputs) == set(c.inputs), c.name
        if not c.shifter:
            assert len(m.outputs) == 1
            assert kit.output_pin(c.kit_peer) == m.outputs[0]
