"""make bench's Liberty figures (udvolt.liberty_repeat): per cell kind and entry kind the largest
move between two sets of Liberty files, and the section reports/ci_cost.md quotes."""
import json

import pytest

from udvolt import liberty_repeat as R
from udvolt.characterise import libkeys as K
from udvolt.flow import _lib_texts


def _scaled_first(group: str, kind: str, factor: float) -> str:
    lines = group.splitlines()
    start = next(i for i, ln in enumerate(lines) if ln.strip().startswith(f"{kind} ("))
    row = next(i for i in range(start, len(lines)) if lines[i].strip().startswith("values"))
    parts = lines[row].split('"')
    vals = parts[1].split(", ")
    vals[0] = repr(float(vals[0]) * factor)
    parts[1] = ", ".join(vals)
    lines[row] = '"'.join(parts)
    return "\n".join(lines)


@pytest.mark.parametrize("first,second", [(1.002, 1.005), (1.005, 1.002)])
def test_stats_report_the_larger_move_whatever_the_order(first, second):
    lib = _lib_texts("lib")
    cn = sorted(lib)[0]
    g = K.cell_groups(lib[cn])
    moved = dict(lib)
    moved[cn] = lib[cn].replace(g["udvolt_lsdcvs_1"], _scaled_first(g["udvolt_lsdcvs_1"], "cell_rise", first)) \
        .replace(g["udvolt_lsdcvs_2"], _scaled_first(g["udvolt_lsdcvs_2"], "cell_rise", second))
    st = R._stats(lib, moved, ["udvolt_lsdcvs_1", "udvolt_lsdcvs_2", "udvolt_inv_1"])
    k = st["shifter cell_rise"]
    assert k["changed"] == 2 and k["max"] == pytest.approx(0.005 / 1.005, rel=1e-2)
    assert ("udvolt_lsdcvs_2" if second > first else "udvolt_lsdcvs_1") in k["where"]
    assert st["logic cell_rise"]["changed"] == 0 and st["logic cell_rise"]["max"] == 0.0


def test_stats_refuse_a_cell_missing_from_one_side():
    lib = _lib_texts("lib")
    cn = sorted(lib)[0]
    cut = dict(lib)
    cut[cn] = lib[cn].replace("cell (udvolt_inv_1)", "cell (udvolt_inv_9)")
    with pytest.raises(ValueError, match="udvolt_inv_1"):
        R._stats(lib, cut, ["udvolt_inv_1"])


def test_section_says_when_not_measured(tmp_path):
    text = "\n".join(R.section(tmp_path / "none.json"))
    assert "Not measured for this report" in text and "none.json" in text


def test_section_from_a_record(tmp_path):
    lib = _lib_texts("lib")
    st = R._stats(lib, lib, ["udvolt_inv_1"])
    rec = {"base_rev": "196bcf1", "again": ["udvolt_inv_1"], "perturbed": ["udvolt_inv_1"], "same_decks": st,
           "rounding": st, "before_after": K.compare_libraries(lib, lib, 0.01), "seconds": 1.0,
           "command": "python -m udvolt bench repeat 196bcf1"}
    p = tmp_path / "r.json"
    p.write_text(json.dumps(rec))
    text = "\n".join(R.section(p))
    assert "| logic cell_rise | 147 | 0 | 0.0000 % |" in text and "0 past 1 %" in text


@pytest.mark.parametrize("pct,word", [(1.0, "within"), (1.9, "within"), (2.1, "BEYOND")])
def test_a_move_past_one_percent_is_set_beside_the_rounding_move(pct, word):
    rounding = {"shifter capacitance": {"max": 0.0194}}
    past = f"tt_025C_1v80 udvolt_lsdcvs_en_2 pin (A): fall_capacitance, line 41: 0.014 -> 0.0142 ({pct:.2f} %)"
    assert R._beside(past, rounding).startswith(word)
    assert R._beside("garbled", rounding) == "its kind not read"
    assert R._beside(past.replace("udvolt_lsdcvs_en_2", "udvolt_inv_1"), rounding).startswith("no rounding-only")
