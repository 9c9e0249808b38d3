"""Trim search and read decks of the column bench."""

import re
from pathlib import Path

import pytest

from vencol.bench import (Column, check_monotonic, next_search_code, parse_options, rising, run_odd_tint,
                          run_trim_range, walk_onto)
from vencol.measure import MeasureError
from vencol.reads import read_log

CASES = Path(__file__).parent / "cases"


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


def test_trim_lands_from_a_start_inside_full_scale(tmp_path):
    # 0.1 V of offset at 22.6 mV a code: -4 leaves +9.6 mV, -5 leaves -13 mV
    column = LinearColumn(0.1, 0.0226, tmp_path)
    assert column.trim() == -4
    assert column.trim_out == pytest.approx(0.0096)
    assert [r["code"] for r in column.records] == [0, -4]
    assert column.slope == pytest.approx(0.0226)


def test_trim_lands_below_zero_too(tmp_path):
    # -0.13 V: +6 leaves +5.6 mV, +5 leaves -17 mV
    column = LinearColumn(-0.13, 0.0226, tmp_path)
    assert column.trim() == 6
    assert len(column.records) <= 3


class RecordedColumn(LinearColumn):
    """Replays a model column's levels from a case file, one 'code level' pair a line."""

    def __init__(self, name, tmp_path):
        super().__init__(0.0, 0.0, tmp_path)
        lines = (CASES / name).read_text().splitlines()
        pairs = [line.split() for line in lines if line.strip() and not line.startswith("#")]
        self.table = {int(code): float(level) for code, level in pairs}

    def level(self, code, dg):
        return self.table[code]


@pytest.mark.parametrize("name, code", [
    ("trim_clipped_high.txt", -28), ("trim_clipped_low.txt", 30), ("trim_in_range.txt", 3)])
def test_trim_lands_on_model_levels(tmp_path, name, code):
    column = RecordedColumn(name, tmp_path)
    assert column.trim() == code
    assert abs(column.trim_out) <= 0.0113
    assert len(column.records) <= 6


def test_trim_fails_plainly_beyond_the_dac_range(tmp_path):
    column = ClippedColumn(2.0, 0.0226, tmp_path)
    with pytest.raises(MeasureError, match="beyond the DAC's range"):
        column.trim()
    assert column.records[-1]["code"] == -63
    column = ClippedColumn(-2.0, 0.0226, tmp_path)
    with pytest.raises(MeasureError, match="beyond the DAC's range"):
        column.trim()
    assert column.records[-1]["code"] == 63


def test_trim_widens_while_clipped(tmp_path):
    # 0.6 V of offset reads clipped at 0, -16 reads 0.24 V, -32 reads inside
    column = ClippedColumn(0.6, 0.0226, tmp_path)
    assert column.trim() == -27
    assert [r["code"] for r in column.records][:3] == [0, -16, -32]


def test_trim_fails_on_a_dac_of_the_wrong_sign(tmp_path):
    with pytest.raises(MeasureError, match="wrong way"):
        LinearColumn(0.1, -0.0226, tmp_path).trim()
    # clipped reads cannot show the sign, so such a column fails at full code
    with pytest.raises(MeasureError):
        ClippedColumn(0.6, -0.0226, tmp_path).trim()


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


class ShallowColumn(ClippedColumn):
    """Reads 0.6 V a unit of dg, where the walk expects one volt."""

    def level(self, code, dg):
        return max(-0.3, min(0.3, self.offset + self.per_code * code + 0.6 * dg))


def test_walk_takes_the_slope_of_two_unclipped_reads(tmp_path):
    # from 0.13 V above the target, a 1 V/unit step reads 0.102 V, then the secant lands
    column = ShallowColumn(0.18, 0.0, tmp_path)
    dg = walk_onto(column, 0, 0.05, 0.0, 1.0, tolerance=0.005)
    assert 0.18 + 0.6 * dg == pytest.approx(0.05, abs=0.005)
    assert len(column.records) == 3


def test_rising_needs_the_same_sign_in_both_orders():
    assert rising((0.0, 0.1), (1.0, 0.2))
    assert rising((1.0, 0.2), (0.0, 0.1))
    assert not rising((0.0, 0.2), (1.0, 0.1))
    assert not rising((1.0, 0.1), (0.0, 0.2))


class ReplayedColumn(LinearColumn):
    """Answers each read with the level that the transistor column gave for that code."""

    def __init__(self, name, tmp_path):
        super().__init__(0.0, 0.0, tmp_path)
        records, self.recorded_trim = read_log(CASES / name)
        self.asked = []
        self.table = {int(record["code"]): record["out"] for record in records}
        self.blinds = {record["dgb"] for record in records}

    def level(self, code, dg):
        self.asked.append(code)
        if code not in self.table:
            raise AssertionError(f"the search asked for code {code}, which was not read")
        return self.table[code]


@pytest.mark.parametrize("name", [
    "trim_recorded_high.log", "trim_recorded_low.log", "trim_recorded_in_range.log",
    "trim_disordered_low.log", "trim_disordered_high.log"])
def test_trim_retraces_recorded_transistor_searches(tmp_path, name):
    column = ReplayedColumn(name, tmp_path)
    assert len(column.blinds) == 1
    assert column.trim(blind=column.blinds.pop()) == column.recorded_trim["code"]
    assert column.asked == list(column.table)
    assert abs(column.trim_out) <= 0.0113


def test_trim_fails_plainly_past_full_code_from_disordered_clipped_reads(tmp_path):
    column = ReplayedColumn("trim_disordered_beyond.log", tmp_path)
    with pytest.raises(MeasureError, match=r"beyond the DAC's range of codes -63 to \+63.*code \+66\.1"):
        column.trim(blind=0.07)
    assert column.asked == list(column.table)


@pytest.mark.parametrize("name", [
    "trim_recorded_range_inside_high_tt.log", "trim_recorded_range_inside_high_hot.log",
    "trim_recorded_range_inside_low_hot.log"])
def test_trim_retraces_recorded_searches_past_disordered_clipped_reads(tmp_path, name):
    # the clipped reads of these searches lie 10 mV further out at each step toward zero
    column = ReplayedColumn(name, tmp_path)
    code = column.trim(blind=column.blinds.pop())
    assert code == column.recorded_trim["code"]
    assert column.asked == list(column.table)
    # the kept read lies within half a code of zero by the slope of the two reads nearest it
    near = sorted((other for other in column.table if abs(column.table[other]) <= 0.15),
                  key=lambda other: abs(column.table[other]))[:2]
    per_code = abs(column.table[near[0]] - column.table[near[1]]) / abs(near[0] - near[1])
    assert abs(column.trim_out) <= 0.5 * per_code


def test_trim_refuses_a_recorded_search_past_full_code(tmp_path):
    column = ReplayedColumn("trim_recorded_range_outside_high_tt.log", tmp_path)
    with pytest.raises(MeasureError, match=r"beyond the DAC's range of codes -63 to \+63: code -63 still reads \+0\.0395 V"):
        column.trim(blind=-0.0662)
    assert column.asked == list(column.table)


def test_order_check_skips_clipped_reads_in_either_order():
    # the second of two clipped reads may lie 10 mV further out, at either end
    check_monotonic({0: -0.2975, 16: -0.3075})
    check_monotonic({16: -0.3075, 0: -0.2975})
    check_monotonic({0: 0.3181, -16: 0.3283})
    check_monotonic({0: -0.2975, 16: -0.3075, 32: -0.01, 33: 0.012})


def test_order_check_still_holds_reads_inside_full_scale():
    with pytest.raises(MeasureError, match="wrong way"):
        check_monotonic({0: 0.05, 2: 0.01, 4: 0.04})
    with pytest.raises(MeasureError, match="wrong way"):
        check_monotonic({4: 0.04, 2: 0.01, 0: 0.05})
    # a scatter inside the read's own tolerance passes
    check_monotonic({0: 0.0100, 1: 0.0085})


def test_order_check_refuses_clipped_sides_that_cross():
    with pytest.raises(MeasureError, match="wrong way"):
        check_monotonic({0: 0.3, 16: -0.3})
    check_monotonic({0: -0.3, 16: 0.3})


def test_search_takes_no_slope_from_clipped_reads():
    # one read inside and two clipped ones: the next code comes from the nominal step
    assert next_search_code({0: -0.2975, 16: -0.3075, 32: 0.0449}) == ("read", 30, None)
    # two reads inside set the slope, the clipped ones do not move it
    move = next_search_code({0: -0.2975, 16: -0.3075, 32: 0.0449, 30: 0.0013})
    assert move[:2] == ("keep", 30)
    assert move[2] == pytest.approx(0.0218)


@pytest.mark.parametrize("offset, code", [(-63.3 * 0.0226, 63), (63.3 * 0.0226, -63)])
def test_trim_keeps_full_code_within_half_a_code_of_zero(tmp_path, offset, code):
    column = LinearColumn(offset, 0.0226, tmp_path)
    assert column.trim() == code
    assert abs(column.trim_out) <= 0.5 * 0.0226


@pytest.mark.parametrize("offset, edge", [(-64.0 * 0.0226, "+63"), (64.0 * 0.0226, "-63")])
def test_trim_fails_plainly_when_zero_lies_past_full_code(tmp_path, offset, edge):
    column = LinearColumn(offset, 0.0226, tmp_path)
    with pytest.raises(MeasureError, match=rf"beyond the DAC's range of codes -63 to \+63: code \{edge}"):
        column.trim()
    assert len(column.records) <= 6


def test_log_holds_a_result_after_each_search(tmp_path):
    column = LinearColumn(0.1, 0.0226, tmp_path)
    column.trim()
    column.read(code=column.trim_code, tint=41)
    column.trim(tint=41)
    lines = column.log().read_text().splitlines()
    assert [line.split()[0] for line in lines] == ["read:", "read:", "trim:", "read:", "read:", "read:", "trim:"]
    assert {record["tint"] for record in column.records[3:]} == {41}


def test_replayed_column_refuses_a_code_it_never_read(tmp_path):
    column = ReplayedColumn("trim_recorded_high.log", tmp_path)
    with pytest.raises(AssertionError, match="not read"):
        column.level(5, 0.0)


def test_read_fails_plainly_once_every_step_has_stalled(tmp_path):
    column = Column(tmp_path, "header.spice", "cells.spice", 27.0, echo=False)
    column.largest_step = 1e-9
    with pytest.raises(MeasureError, match="too small a step"):
        column.read()


def test_options_set_workers_and_tolerance_scale_in_either_order():
    assert parse_options(["--workers", "3", "--reltol-scale", "0.5"]) == {"scale": 0.5, "workers": 3}
    assert parse_options(["--reltol-scale", "2", "--workers", "1"]) == {"scale": 2.0, "workers": 1}
    assert parse_options([]) == {"scale": 1.0, "workers": None}


@pytest.mark.parametrize("words", [["--workers"], ["--workers", "0"], ["--workers", "two"],
                                   ["--reltol-scale", "half"], ["--threads", "2"]])
def test_options_refuse_a_missing_or_garbled_value(words):
    with pytest.raises(ValueError):
        parse_options(words)


class SpreadColumn(LinearColumn):
    """A column at 27 C whose blind step moves the zero read as the bolometer current does.

    One per cent of 15 uA is 150 nA, 10 codes of 15 nA at 22.6 mV a code.
    """

    def read(self, code=0, dg=0.0, dgb=0.0, twake=20, tint=40, reltol=None):
        self.offset = -dgb * 100 * 10 * self.per_code
        return super().read(code, dg, dgb, twake, tint, reltol)


def test_trim_range_takes_the_corner_spread_with_its_sign(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SPREAD_INSIDE_PCT", "5.95")
    figures = run_trim_range(SpreadColumn(0.0, 0.0226, tmp_path), "inside", 1)
    assert figures["blind_pct"] == pytest.approx(5.95)
    assert figures["code"] == 60
    figures = run_trim_range(SpreadColumn(0.0, 0.0226, tmp_path), "inside", -1)
    assert figures["blind_pct"] == pytest.approx(-5.95)
    assert figures["code"] == -60


def test_trim_range_names_the_blind_step_of_a_refused_search(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SPREAD_OUTSIDE_PCT", "6.62")
    column = SpreadColumn(0.0, 0.0226, tmp_path)
    with pytest.raises(MeasureError, match=r"blind step -6\.62 %: trim: the column offset lies beyond"):
        run_trim_range(column, "outside", -1)
    assert (tmp_path / "reads.log").read_text().count("read:") == len(column.records)


def test_trim_range_fails_without_the_corner_spread(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_SPREAD_INSIDE_PCT", raising=False)
    with pytest.raises(MeasureError, match="gives no inside spread"):
        run_trim_range(SpreadColumn(0.0, 0.0226, tmp_path), "inside", 1)
    monkeypatch.setenv("SIGNOFF_SPREAD_INSIDE_PCT", "six")
    with pytest.raises(MeasureError, match="not a number"):
        run_trim_range(SpreadColumn(0.0, 0.0226, tmp_path), "inside", 1)


class ChopColumn(LinearColumn):
    """A column whose unpaired chop cycle adds 8 mV at tint 41 and -8 mV at tint 43."""

    def read(self, code=0, dg=0.0, dgb=0.0, twake=20, tint=40, reltol=None):
        self.offset = 0.030 + {41: 0.008, 43: -0.008}.get(tint, 0.0)
        return super().read(code, dg, dgb, twake, tint, reltol)


def test_odd_tint_reads_both_codes_at_each_tint(tmp_path):
    column = ChopColumn(0.0, 0.0226, tmp_path)
    figures = run_odd_tint(column)
    # 30 mV trims to code -1 at tint 40, 38 mV to -2 at tint 41, 22 mV to -1 at tint 43
    assert (figures["code_tint40"], figures["code_tint41"], figures["code_tint43"]) == (-1, -2, -1)
    assert figures["zero_tint41_code40_mv"] == pytest.approx(38 - 22.6)
    assert figures["zero_tint41_own_mv"] == pytest.approx(38 - 45.2)
    assert figures["zero_tint43_code40_mv"] == pytest.approx(22 - 22.6)
    assert figures["zero_tint43_own_mv"] == pytest.approx(22 - 22.6)
    # the kept code read again at tint 40; tint 41's search skipped code -1, which is
    # read after it; tint 43's search kept it
    assert figures["repeat_tint40_mv"] == pytest.approx(0.0, abs=1e-9)
    assert len(column.records) == 8
    assert [record["tint"] for record in column.records] == [40, 40, 40, 41, 41, 41, 43, 43]
    assert (tmp_path / "reads.log").read_text().count("trim:") == 3
