"""Figures of the column benches, computed after each ngspice run."""

import math
import os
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
SEARCH_READS = 4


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
        if trim is None or len(records) < SEARCH_READS:
            raise MeasureError("the trim search did not finish")
        records = records[SEARCH_READS:]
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
    return {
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
    common_change = common["out"] - base["out"]
    pixel_change = pixel["out"] - base["out"]
    return {
        "rejection_db": measure.rejection_db(pixel_change, common_change),
        "common_change_mv": 1e3 * common_change,
        "pixel_change_mv": 1e3 * pixel_change,
    }


def trim_figures(log, temp_c):
    all_records, trim = read_log(log)
    if trim is None or len(all_records) < SEARCH_READS + 1:
        raise MeasureError("trim: the search or its repeat read is missing")
    untrimmed = all_records[0]
    if untrimmed["code"] != 0:
        raise MeasureError("trim: the first read is not at code 0")
    repeat = all_records[SEARCH_READS]
    if repeat["code"] != trim["code"]:
        raise MeasureError("trim: the repeat read is not at the trim code")
    ideal = measure.ideal_gain_v_per_a(TINT, CC, CH, CINT)
    conductance = 2.0 * pixel_conductance(temp_c)
    return {
        "offset_mv": 1e3 * trim["out"],
        "vos_input_mv": 1e3 * untrimmed["out"] / (ideal * conductance),
        "repeat_mv": 1e3 * abs(repeat["out"] - trim["out"]),
        "code": trim["code"],
    }


def wake_figures(log, temp_c, clock=100e-9, reference_cycles=200):
    records, _ = bench_reads(log)
    for record in records:
        if abs(record["out"]) > 0.15:
            raise MeasureError(
                f"wake: read at code {record['code']:.0f} wake {record['twake']:.0f} is"
                f" outside full scale ({record['out']:.4f} V)")
    worst = 0.0
    codes = sorted({r["code"] for r in records})
    if len(codes) < 3:
        raise MeasureError(f"wake: reads at {len(codes)} codes, 3 expected")
    for code in codes:
        # the first long read of each code only trims the pixel onto the target
        group = [r for r in records if r["code"] == code][1:]
        reference = [r for r in group if r["twake"] == reference_cycles]
        sweep = [r for r in group if r["twake"] != reference_cycles]
        if len(reference) != 1 or len(sweep) < 2:
            raise MeasureError(f"wake: code {code:.0f} lacks its reference or sweep")
        settled = measure.settle_time(
            [r["twake"] * clock * 1e6 for r in sweep], [r["out"] for r in sweep],
            reference[0]["out"])
        worst = max(worst, settled)
    return {"settle_us": worst}


FIGURES = {
    "column": column_figures,
    "ramp": ramp_figures,
    "substrate": substrate_figures,
    "trim": trim_figures,
    "wake": wake_figures,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in FIGURES:
        print(f"usage: python3 -m vencol.post {{{'|'.join(FIGURES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = FIGURES[argv[1]](os.path.join(folder, "run.log"), corner_temp())
    except MeasureError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if math.isinf(value):
            print(f"{name} = 1e9")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
