"""Merging an extracted netlist's parallel fingers."""

from pathlib import Path

import pytest

from vencol.measure import MeasureError
from vencol.merge import merge, parameters

CASES = Path(__file__).parent / "cases"


def devices(text):
    return [line for line in text.splitlines() if line.lower().startswith("xm")]


def test_three_fingers_become_one_device_of_their_summed_width():
    text, before, after = merge((CASES / "merge_fingers.spice").read_text())
    assert (before, after) == (5, 3)
    first = devices(text)[0].split()
    assert first[1:6] == ["d", "g", "s", "b", "sg13_lv_nmos"]
    values = parameters(" ".join(first[6:]))
    assert float(values["w"]) == pytest.approx(6e-6)
    assert float(values["ad"]) == pytest.approx(1.14e-12)
    assert values["ng"] == "3"
    assert float(values["l"]) == pytest.approx(4e-6)


def test_other_length_or_gate_stays_apart_and_other_lines_stay():
    text, _, _ = merge((CASES / "merge_fingers.spice").read_text())
    rest = devices(text)[1:]
    assert any("l=2e-06" in line and "ng=1" in line for line in rest)
    assert any(" g2 " in line for line in rest)
    assert "X5 d s vss cap_cmim l=18.25u w=18.25u" in text
    assert "Cw0 d g 4.6611e-16" in text
    assert text.index(".subckt cell") < text.index("Xm0") < text.index(".ends cell")


def test_garbled_or_multiple_device_fails():
    with pytest.raises(MeasureError):
        merge("X0 d g s b sg13_lv_nmos w=2u l=two\n")
    with pytest.raises(MeasureError):
        merge("X0 d g s b sg13_lv_nmos w=2u\n")
    with pytest.raises(MeasureError):
        merge("X0 d g s b sg13_lv_nmos w=2u l=1u ng=2\n")
