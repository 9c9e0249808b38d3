"""Trim search and read decks of the column bench."""

import re

import pytest

from vencol.bench import Column, walk_onto
from vencol.measure import MeasureError


class LinearColumn(Column):
    """A column whose read is offset + slope x code, for the search alone."""

    def __init__(self, offset, slope, tmp_path):
        super().__init__(tmp_path, "header.spice", "cells.spice", 27.0, echo=False)
        self.offset, self.per_code = offset, slope

    def level(self, code, dg):
        return self.offset + self.per_code * max(-63, min(63, code))

    def read(self, code=0, dg=0.0, dgb=0.0, twake=20, tint=40, reltol=None):
        out = self.level(code, dg)
        self.records.append({"index": self.count, "code": code, "dg": dg, "dgb": dgb,
                             "twake": twake, "tint": tint, "out": out})
        self.count += 1
        return out


def test_trim_keeps_the_nearer_code_above(tmp_path):
    # 0.1 V of offset at 22.6 mV a code: -4 leaves +9.6 mV, -5 leaves -13 mV
    column = LinearColumn(0.1, 0.0226, tmp_path)
    assert column.trim() == -4
    assert column.trim_out == pytest.approx(0.0096)
    assert [r["code"] for r in column.records] == [0, -16, -5, -4]


def test_trim_keeps_the_nearer_code_below(tmp_path):
    # -0.1 V: +4 leaves -9.6 mV, +5 leaves +13 mV
    column = LinearColumn(-0.1, 0.0226, tmp_path)
    assert column.trim() == 4
    assert [r["code"] for r in column.records] == [0, 16, 4, 5]


def test_trim_stops_at_full_code(tmp_path):
    column = LinearColumn(2.0, 0.0226, tmp_path)
    assert column.trim() == -63


def test_trim_fails_on_a_dac_of_the_wrong_sign(tmp_path):
    with pytest.raises(MeasureError):
        LinearColumn(0.1, -0.0226, tmp_path).trim()


def params_of(deck):
    line = next(line for line in deck.splitlines() if line.startswith(".param"))
    return dict(item.split("=") for item in line.split()[1:])


def test_deck_pins_for_a_negative_code(tmp_path):
    column = Column(tmp_path, "header.spice", "cells.spice", 27.0, echo=False)
    params = params_of(column.deck(0, -5, 0.001, 0.0, 20, 40, 4e-9))
    high = {name for name, value in params.items() if float(value) > 0.6}
    # magnitude 5 on code0 and code2, sign on code6; tint 40 and twake 20
    assert {name for name in high if name.startswith("code")} == {"code0", "code2", "code6"}
    assert {name for name in high if name.startswith("tint")} == {"tint3", "tint5"}
    assert {name for name in high if name.startswith("twake")} == {"twake2", "twake4"}
    assert float(params["dgpix"]) == pytest.approx(0.001)


def test_deck_runs_past_the_valid_window(tmp_path):
    column = Column(tmp_path, "header.spice", "cells.spice", 27.0, echo=False)
    deck = column.deck(0, 0, 0.0, 0.0, 20, 40, 4e-9)
    stop = float(re.search(r"^tran \S+ (\S+)", deck, re.M).group(1))
    # read at 0.55 us, then 20 + 40 + 17 cycles: valid ends at 8.15 us
    assert 8.15e-6 < stop < 8.6e-6


class ClippedColumn(LinearColumn):
    """Reads 1.6 V a unit of dg, offset by the code, clipped at +/-0.3 V."""

    def level(self, code, dg):
        return max(-0.3, min(0.3, self.offset + self.per_code * code + dg))


def test_walk_reaches_the_target_from_a_clipped_start(tmp_path):
    # code -63 at 30 mV a code needs dg = 1.94; a guess of 1.0 reads clipped at -0.3 V
    column = ClippedColumn(0.0, 0.03, tmp_path)
    dg = walk_onto(column, -63, 0.05, 1.0, 1.0)
    assert abs(0.03 * -63 + dg - 0.05) <= 0.02
    assert len(column.records) <= 8


def test_walk_fails_when_the_target_is_out_of_reach(tmp_path):

    class Stuck(ClippedColumn):
        def level(self, code, dg):
            return -0.3

    with pytest.raises(MeasureError):
        walk_onto(Stuck(0.0, 0.03, tmp_path), -63, 0.05, 1.0, 1.0)
