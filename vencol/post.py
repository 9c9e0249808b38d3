"""Figures of the column benches, computed after each ngspice run."""

import os
import re
import sys

from vencol import measure
from vencol.measure import MeasureError
from vencol.reads import read_log

# drawn values and bench bias
TINT = 4e-6
CC = 1e-12
CH = 0.25e-12
CINT = 2e-12
PIXEL_BIAS = 0.3
FULL_SCALE = 0.15
# a search that lands at once reads code 0 and one more
SEARCH_READS = 2


def corner_temp():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasureError("SIGNOFF_TEMP is not set")
    return float(text)


def pixel_conductance(temp_c):
    return 1.0 / measure.bolometer_ohm(temp_c)


def bench_reads(log, search=True):
    records, trim = read_log(log)
    if search:
        if trim is None or trim["after"] < SEARCH_READS:
            raise MeasureError("the trim search did not finish")
        records = records[trim["after"]:]
    if not records:
        raise MeasureError("no bench reads after the trim search")
    return records, trim


def column_figures(log, temp_c):
    records, trim = bench_reads(log)
    zero = [r for r in records if r["dg"] == 0]
    plus = [r for r in records if r["dg"] > 0]
    minus = [r for r in records if r["dg"] < 0]
    if len(zero) != 1 or len(plus) != 1 or len(minus) != 1:
        raise MeasureError("column: expected one zero, one +delta and one -delta read")
    conductance = pixel_conductance(temp_c)
    current_plus = PIXEL_BIAS * conductance * plus[0]["dg"]
    current_minus = PIXEL_BIAS * conductance * minus[0]["dg"]
    ideal = measure.ideal_gain_v_per_a(TINT, CC, CH, CINT)
    # the zero row repeats the kept code of the search in a new run
    searched = [r for r in read_log(log)[0][:trim["after"]] if r["code"] == trim["code"]]
    if not searched:
        raise MeasureError("column: the kept code was not read in the search")
    return {
        "repeat_mv": 1e3 * abs(zero[0]["out"] - searched[-1]["out"]),
        "gain_error_pct": measure.gain_error_pct(
            plus[0]["out"], minus[0]["out"], current_plus, current_minus, ideal),
        "zero_mv": 1e3 * zero[0]["out"],
        "plus_mv": 1e3 * plus[0]["out"],
        "minus_mv": 1e3 * minus[0]["out"],
        "trim_code": trim["code"],
    }


def ramp_figures(log, temp_c):
    records, _ = bench_reads(log)
    zero = [r for r in records if r["dg"] == 0]
    if len(zero) != 1:
        raise MeasureError("ramp: expected exactly one zero read")
    conductance = pixel_conductance(temp_c)
    inputs = [PIXEL_BIAS * conductance * r["dg"] for r in records]
    outputs = [r["out"] for r in records]
    inside = sum(abs(r["out"] - zero[0]["out"]) <= 0.15 for r in records)
    return {
        "inl_pct": measure.inl_pct(inputs, outputs, zero[0]["out"]),
        "reads_in_range": float(inside),
    }


def substrate_figures(log, temp_c):
    records, _ = bench_reads(log)
    if len(records) != 3:
        raise MeasureError("substrate: expected a base, a common and a pixel read")
    base, common, pixel = records
    if not (base["dg"] == 0 and base["dgb"] == 0 and common["dg"] == common["dgb"] != 0
            and pixel["dg"] == common["dg"] and pixel["dgb"] == 0):
        raise MeasureError("substrate: reads are not base, common, pixel alone")
    # Two clipped reads would make a small common change of nothing; the
    # pixel-alone read may pass full scale, since a clipped numerator only
    # lowers the rejection.
    clipped = [r["index"] for r in (base, common) if abs(r["out"]) > FULL_SCALE]
    if clipped:
        raise MeasureError(f"substrate: reads {clipped} lie beyond full scale, where a common change is clipped")
    common_change = common["out"] - base["out"]
    pixel_change = pixel["out"] - base["out"]
    return {
        "rejection_db": measure.rejection_db(pixel_change, common_change),
        "common_change_mv": 1e3 * common_change,
        "pixel_change_mv": 1e3 * pixel_change,
    }


def trim_figures(log, temp_c):
    all_records, trim = read_log(log)
    if trim is None or trim["after"] < SEARCH_READS:
        raise MeasureError("trim: the search did not finish")
    untrimmed = all_records[0]
    if untrimmed["code"] != 0:
        raise MeasureError("trim: the first read is not at code 0")
    ideal = measure.ideal_gain_v_per_a(TINT, CC, CH, CINT)
    conductance = 2.0 * pixel_conductance(temp_c)
    return {
        "offset_mv": 1e3 * trim["out"],
        "vos_input_mv": 1e3 * untrimmed["out"] / (ideal * conductance),
        "code": trim["code"],
    }


# wake of the settled read, in cycles: 10 us, five times the wake row; at ss_cold
# a 20 us wake and a 3 us one read within 0.05 mV of each other
SETTLED_WAKE = 100


def wake_figures(log, temp_c, clock=100e-9, reference_cycles=SETTLED_WAKE, sweep_cycles=range(5, 31)):
    records, _ = bench_reads(log)
    worst = 0.0
    codes = sorted({r["code"] for r in records if r["twake"] == reference_cycles})
    if len(codes) < 3:
        raise MeasureError(f"wake: settled reads at {len(codes)} codes, 3 expected")
    for code in codes:
        # the reference is the settled read whose pixel step was swept; reads
        # at other steps only walked the pixel onto its target
        pairs = []
        for reference in (r for r in records if r["code"] == code and r["twake"] == reference_cycles):
            sweep = [r for r in records if r["code"] == code and r["dg"] == reference["dg"]
                     and r["twake"] in sweep_cycles]
            if len(sweep) >= 2:
                pairs.append((reference, sweep))
        if len(pairs) != 1:
            raise MeasureError(f"wake: code {code:.0f} lacks its reference or sweep")
        reference, sweep = pairs[0]

        # A clipped reference would hide a slow DAC; an early read may leave
        # full scale, since it is far from settled anyway.
        if abs(reference["out"]) > 0.15:
            raise MeasureError(
                f"wake: the settled read at code {code:.0f} is outside full scale"
                f" ({reference['out']:.4f} V)")
        wakes = [r["twake"] * clock * 1e6 for r in sweep]
        settled = measure.settle_time(wakes, [r["out"] for r in sweep], reference["out"])
        worst = max(worst, settled)
    return {"settle_us": worst}


# trim range record: each search's line in the output of signoff sim
RANGE_CORNERS = (("ss_cold", -20.0), ("tt", 27.0), ("ff_hot", 85.0))
RANGE_BENCHES = ("trim_inside_low", "trim_inside_high", "trim_outside_low", "trim_outside_high")
RANGE_LINE = re.compile(r"^(?P<bench>trim_(?:inside|outside)_(?:low|high)) (?P<corner>[a-z_]+): (?P<rest>.*)$")
REFUSED = re.compile(r"blind step (?P<blind>\S+) %: trim: the column offset lies beyond the DAC's range"
                     r" of codes -63 to \+63: code (?P<code>\S+) still reads (?P<out>\S+) V")


def trim_range_search(line):
    """One search's result from its line: trimmed with a code, or refused past full code.

    A search that failed in any other way could not run, so it fails here.
    """
    match = RANGE_LINE.match(line.strip())
    if not match:
        raise MeasureError(f"trim range: not a search's line: {line!r}")
    rest = match["rest"]
    result = {"bench": match["bench"], "corner": match["corner"]}
    if rest.startswith("the command of bench"):
        refused = REFUSED.search(rest)
        if not refused:
            raise MeasureError(f"trim range: {match['bench']} {match['corner']} failed without"
                               f" reaching the DAC's range: {rest}")
        result.update(result="refused", blind_pct=measure.finite_number(refused["blind"], line),
                      code=measure.finite_number(refused["code"], line), out_mv=1e3 * measure.finite_number(refused["out"], line))
        return result
    figures = {}
    for item in rest.split(", "):
        name, equals, value = item.partition("=")
        if not equals:
            raise MeasureError(f"trim range: garbled figure {item!r} in {line!r}")
        figures[name] = measure.finite_number(value, line)
    missing = [name for name in ("code", "out_mv", "reads", "blind_pct") if name not in figures]
    if missing:
        raise MeasureError(f"trim range: no {', '.join(missing)} in {line!r}")
    result.update(result="trimmed", blind_pct=figures["blind_pct"], code=figures["code"],
                  out_mv=figures["out_mv"], reads=figures["reads"])
    return result


def trim_range_record(text):
    """Every search of the record, by corner and bench; a missing or repeated one fails."""
    found = {}
    for line in text.splitlines():
        if not RANGE_LINE.match(line.strip()):
            continue
        search = trim_range_search(line)
        key = (search["corner"], search["bench"])
        if key in found:
            raise MeasureError(f"trim range: {key[1]} at {key[0]} appears twice")
        found[key] = search
    wanted = [(corner, bench) for corner, _ in RANGE_CORNERS for bench in RANGE_BENCHES]
    missing = [f"{bench} at {corner}" for corner, bench in wanted if (corner, bench) not in found]
    if missing:
        raise MeasureError(f"trim range: no result for {', '.join(missing)}")
    return [found[key] for key in wanted]


def _cell(search):
    if search["result"] == "trimmed":
        return f"code {search['code']:+.0f}, {search['out_mv']:+.1f} mV"
    return f"refused, code {search['code']:+.0f} reads {search['out_mv']:+.0f} mV"


def trim_range_table(searches):
    """Rows of temperature, corner, spread and both signs' results, in markdown."""
    temps = dict(RANGE_CORNERS)
    lines = ["| temperature | corner | spread (%) | blind above the pixel | blind below the pixel |",
             "|---|---|---|---|---|"]
    for corner, _ in RANGE_CORNERS:
        for side in ("inside", "outside"):
            low = next(s for s in searches if s["corner"] == corner and s["bench"] == f"trim_{side}_low")
            high = next(s for s in searches if s["corner"] == corner and s["bench"] == f"trim_{side}_high")
            if not low["blind_pct"] > 0 > high["blind_pct"]:
                raise MeasureError(f"trim range: {side} searches at {corner} do not have a blind"
                                   f" above and one below the pixel")
            lines.append(f"| {temps[corner]:.0f} C | {corner} | {low['blind_pct']:.2f} | {_cell(low)}"
                         f" | {_cell(high)} |")
    return lines


def main(argv):
    if len(argv) != 3 or argv[1] != "trim-range":
        print("usage: python3 -m vencol.post trim-range RECORD", file=sys.stderr)
        return 2
    try:
        with open(argv[2], encoding="utf-8", errors="replace") as handle:
            searches = trim_range_record(handle.read())
        table = trim_range_table(searches)
    except (MeasureError, OSError) as error:
        print(f"trim range: {error}", file=sys.stderr)
        return 1
    print("\n".join(table))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
