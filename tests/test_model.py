"""Model bench measurements and the column model in Icarus."""

import shutil
from pathlib import Path

import pytest

from vencol import model
from vencol.measure import MeasureError

CASES = Path(__file__).parent / "cases"
BLOCKS = CASES / "model_blocks_tt.log"
DRAWN = CASES / "model_drawn.params"
needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="Icarus Verilog is not installed")


def reads(levels, dgs=None):
    dgs = dgs or [0.001 * index for index in range(len(levels))]
    return [{"index": index, "code": 0.0, "dg": dg, "dgb": 0.0, "twake": 20.0, "tint": 40.0,
             "out": out} for index, (dg, out) in enumerate(zip(dgs, levels))]


# agreement
def test_agreement_picks_the_worst_read_in_either_order():
    print("agreement: worst of +1 and -3 mV, both ways round")
    transistors = reads([0.010, 0.020, 0.030])
    ours = reads([0.011, 0.020, 0.027])
    assert model.agreement_mv(ours, transistors) == pytest.approx(3.0)
    assert model.agreement_mv(transistors, ours) == pytest.approx(3.0)
    late = reads([0.010, 0.020, 0.033])
    early = reads([0.013, 0.020, 0.031])
    assert model.agreement_mv(late, transistors) == pytest.approx(3.0)
    assert model.agreement_mv(early, transistors) == pytest.approx(3.0)


def test_agreement_fails_on_unlike_inputs_missing_reads_or_nan():
    print("agreement: unlike inputs, a missing read and nan fail")
    transistors = reads([0.01, 0.02])
    with pytest.raises(MeasureError):
        model.agreement_mv(reads([0.01, 0.02], dgs=[0.0, 0.002]), transistors)
    with pytest.raises(MeasureError):
        model.agreement_mv(reads([0.01]), transistors)
    with pytest.raises(MeasureError):
        model.agreement_mv([], [])
    with pytest.raises(MeasureError):
        model.agreement_mv(reads([0.01, float("nan")]), transistors)


def test_ramp_gain_error_catches_half_the_transfer():
    print("ramp gain: the drawn transfer reads 0 %, half of it -50 %")
    volt = 1.0 / (1.6e6 * 0.3 / 20e3)
    dgs = [level * volt for level in (-0.1, 0.0, 0.1)]
    assert model.ramp_gain_error_pct(reads([-0.1, 0.0, 0.1], dgs), 27.0) == pytest.approx(0.0, abs=1e-9)
    assert model.ramp_gain_error_pct(reads([-0.05, 0.0, 0.05], dgs), 27.0) == pytest.approx(-50.0)


# block records
def column_records(pixel_drop=0.3, blind_drop=0.3):
    """Block records of model_col at 27 C, codes 0 and 2, with round numbers.

    Each bolometer is 20 kOhm (5e-5 S) and carries 15 uA. Cint 2 pF, wu 1e9
    rad/s and 1e-5 S of col's own give 2 pF + (1e-4 + 1e-5) / 1e9 = 2.11 pF at
    the bolometers' conductance and 2 pF + (5e-5 + 1e-5) / 1e9 = 2.06 pF at half.
    """
    lines = []
    for state, offset in ((0, 1.2e-4), (1, -0.8e-4)):
        for index in range(9):
            vo = 0.25 + 0.05 * index
            error = offset - 1e-4 * (vo - 0.45)
            lines.append(f"model: curve state {state} vo {vo:.4f} error {error!r} into -8e-09")
    lines += ["model: transfer scale 1 farad 2.11e-12 loss -1.8e-09",
              "model: transfer scale 0.5 farad 2.06e-12 loss -2.7e-09",
              "model: col_low siemens 1e-05",
              "model: col_high farad 1.2e-11 siemens 1.1e-05"]
    for code, into in ((0, 2.2e-10), (2, 3.02e-08)):
        lines.append(f"model: dac code {code} error 1.2e-04 into {into} pixel 1.5e-05 blind 1.5e-05 off 2e-10")
        lines.append(f"model: bias code {code} pixel_volts 0.298 blind_volts 0.298"
                     f" pixel_drop {pixel_drop} blind_drop {blind_drop}")
    lines.append("model: divider level 1e-13 ratio 0.75")
    for index in range(11):
        level = round(-0.2 + 0.04 * index, 3)
        leak = -1e-11 if level == 0 else -2e-11
        lines.append(f"model: cds level {level} output {0.999 * level!r} leak {leak}")
    return "\n".join(lines)


SWITCH_RECORDS = """model: reset ohm 60000
model: switch reset_step 0.001 still_step 0.0044 first_group 0.0012 second_group 0.0016
model: clamp step -0.002 vo_step 0.004 vo_return -0.005 cds -0.0055 out -0.0058"""

WAKE_RECORDS = """model: wake tau_bias 1e-07 tau_dac 2e-07 settle_bias 3e-07 settle_dac 3e-07
model: wake_level bias -3.7e-06 dac 9.5e-07
model: buffer tau 5e-08 step 0.01"""


def test_column_records_give_hand_worked_parameters():
    print("column records: Cint, wu, col's own load, k and the dac from round numbers")
    params = model.column_params(model.parse_block_log(column_records()), 27.0, [0, 2])

    # wu = (1e-4 - 5e-5) / (2.11 - 2.06) pF, Cint = 2.11 pF - (1e-4 + 1e-5) / 1e9
    assert params["wu"] == pytest.approx(1e9, rel=1e-9)
    assert params["cint"] == pytest.approx(2e-12, rel=1e-9)
    assert params["col_rest_s"] == pytest.approx(1e-5, rel=1e-9)
    # 12 pF at col with vo forced, less Cint
    assert params["col_cap"] == pytest.approx(10e-12, rel=1e-9)

    # k = 0.75 at vclamp: Cc = 1 pF x Cint / 2 pF, Ch = 0.25 pF, Cp = 1 pF / 0.75 - 1.25 pF
    assert params["cc"] == pytest.approx(1e-12, rel=1e-9)
    assert params["ch"] == pytest.approx(0.25e-12, rel=1e-9)
    assert params["cp"] == pytest.approx(0.083333e-12, rel=1e-5)

    # dac = into - pixel + blind - off: 2.2e-10 - 2e-10, 3.02e-8 - 2e-10
    assert params["dac_p0"] == pytest.approx(2e-11, rel=1e-6)
    assert params["dac_p2"] == pytest.approx(3e-8, rel=1e-6)
    assert params["col_rest_a"] == pytest.approx(2e-10, rel=1e-9)
    # the meter feeds what the node leaks, so the node drifts the other way
    assert params["cds_leak_a"] == pytest.approx(1e-11, rel=1e-9)
    assert params["buffer_in_0"] == pytest.approx(0.13, rel=1e-9)
    assert params["buffer_out_0"] == pytest.approx(0.33 - 0.1998, rel=1e-9)
    assert params["curve_err_a_4"] == pytest.approx(1.2e-4, rel=1e-9)
    assert params["curve_err_b_4"] == pytest.approx(-0.8e-4, rel=1e-9)
    assert params["pixel_series_ohm"] == pytest.approx(0.0, abs=1e-6)

    # hold term 1e-4 / (1e9 x 2 pF), offset (1.2e-4 - 0.8e-4) / 2, gain 1 / 1e-4
    records = model.parse_block_log(column_records() + "\n" + SWITCH_RECORDS + "\n" + WAKE_RECORDS)
    params.update(model.switch_params(records, params))
    params.update({"chop_gain": 1.0})
    params.update(model.wake_params(records))
    figures = model.block_figures(params, records)
    assert figures["hold_x_pct"] == pytest.approx(5.0, rel=1e-6)
    assert figures["ota_offset_uv"] == pytest.approx(20.0, rel=1e-6)
    assert figures["ota_gain_min_db"] == pytest.approx(80.0, rel=1e-6)
    assert figures["cds_divider"] == pytest.approx(0.75, rel=1e-9)


def test_series_resistance_of_each_branch():
    print("column records: 0.3015 V across the pixel branch at 15 uA is 100 Ohm more than its bolometer")
    # 0.3015 V / 15 uA = 20.1 kOhm, less the bolometer's 20 kOhm
    records = model.parse_block_log(column_records(pixel_drop=0.3015, blind_drop=0.3))
    params = model.column_params(records, 27.0, [0, 2])
    assert params["pixel_series_ohm"] == pytest.approx(100.0, rel=1e-6)
    assert params["blind_series_ohm"] == pytest.approx(0.0, abs=1e-6)
    swapped = model.column_params(model.parse_block_log(column_records(0.3, 0.3015)), 27.0, [0, 2])
    assert swapped["blind_series_ohm"] == pytest.approx(100.0, rel=1e-6)
    assert swapped["pixel_series_ohm"] == pytest.approx(0.0, abs=1e-6)


def test_switch_and_wake_records_give_hand_worked_charges():
    print("switch records: the reset charge less the drift, the clamp charge less k times vo's step")
    records = model.parse_block_log(SWITCH_RECORDS + "\n" + WAKE_RECORDS)
    params = {"cint": 2e-12, "cc": 1e-12, "ch": 0.25e-12, "cp": 1e-12 / 0.75 - 1.25e-12}
    switch = model.switch_params(records, params)
    assert switch["rrst"] == pytest.approx(60e3)
    # drift 4.4 mV / 440 ns = 1e4 V/s, so -2 pF x (1 mV - 1e4 V/s x 50 ns) = -1 fC
    assert switch["charge_reset"] == pytest.approx(-1e-15, rel=1e-6)
    # (1 pF / 0.75) x (-2 mV - 0.75 x 4 mV) = -6.667 fC
    assert switch["charge_clamp"] == pytest.approx(-6.6667e-15, rel=1e-4)

    wake = model.wake_params(records)
    assert wake == pytest.approx({"tau_bias": 1e-7, "tau_dac": 2e-7, "tau_buffer": 5e-8})


def test_bad_buffer_or_col_records_fail():
    print("block records: a missing or garbled buffer step, a col load below Cint and a stray divider fail")
    wake = model.parse_block_log(WAKE_RECORDS.replace("model: buffer tau 5e-08 step 0.01", ""))
    with pytest.raises(MeasureError):
        model.wake_params(wake)
    for bad in ("tau -5e-08 step 0.01", "tau 5e-08 step 0.005"):
        with pytest.raises(MeasureError):
            model.wake_params(model.parse_block_log(WAKE_RECORDS.replace("tau 5e-08 step 0.01", bad)))
    low = column_records().replace("col_high farad 1.2e-11", "col_high farad 1.5e-12")
    with pytest.raises(MeasureError):
        model.column_params(model.parse_block_log(low), 27.0, [0, 2])
    away = column_records().replace("divider level 1e-13", "divider level 0.04")
    with pytest.raises(MeasureError):
        model.column_params(model.parse_block_log(away), 27.0, [0, 2])
    twice = column_records() + "\nmodel: divider level 0 ratio 0.75"
    with pytest.raises(MeasureError):
        model.column_params(model.parse_block_log(twice), 27.0, [0, 2])
    negative = column_records().replace("col_low siemens 1e-05", "col_low siemens -1e-05")
    with pytest.raises(MeasureError):
        model.column_params(model.parse_block_log(negative), 27.0, [0, 2])
    without = "\n".join(line for line in column_records().splitlines() if "col_low" not in line)
    with pytest.raises(MeasureError):
        model.column_params(model.parse_block_log(without), 27.0, [0, 2])


# Worked from the lines of the recorded tt run, with its code 0:
# series: 0.29992 V / 14.8862 uA - 20 kOhm = 147.5 Ohm, 0.30008 V / 14.8948 uA - 20 kOhm = 146.6 Ohm
# branches: 1 / 20147.5 + 1 / 20146.6 = 99.270 uS at full conductance, 1 / 40147.5 + 1 / 40146.6 = 49.817 uS at half
# wu: (99.270 - 49.817) uS / (2.09401 - 2.05947) pF = 1.4318e9 rad/s
# Cint: 2.09401 pF - (99.270 uS + 3.53 nS) / 1.4318e9 = 2.02467 pF; col_cap 12.2447 - 2.0247 = 10.220 pF
# k: the divider's ratio at vclamp, 0.778629
# chop slopes: (-0.12568 - 0.156269) / 150 nA = -1.87966e6 V/A still, (-0.123759 - 0.15712) / 150 nA
# = -1.87253e6 chopped, so chop_gain 0.280879 / 0.281949 = 0.996205; drifts at -75 nA:
# 0.156269 - 0.140975 = 15.2945 mV and 0.15712 - 0.140440 = 16.6805 mV, so a toggle carries
# -2.02467 pF x (16.6805 - 0.996205 x 15.2945) mV / 20 = -0.14619 fC
# reset: 1.7654 mV / 440 ns x 50 ns = 0.20061 mV of drift, so -2.02467 pF x (0.1366 - 0.20061) mV = +0.12961 fC
# clamp: Cc = 1.01234 pF, Cc / k = 1.30015 pF, times (-1.4391 mV - 0.778629 x 0.4086 mV) = -2.28469 fC
RECORDED = {
    "pixel_series_ohm": (147.52, 1e-4),
    "blind_series_ohm": (146.63, 1e-4),
    "wu": (1.4318e9, 1e-4),
    "cint": (2.02467e-12, 1e-5),
    "col_cap": (10.220e-12, 1e-4),
    "col_rest_s": (3.52717e-9, 1e-6),
    "cc": (1.01234e-12, 1e-5),
    "chop_gain": (0.996205, 1e-6),
    "charge_chop_ab": (-0.14619e-15, 1e-4),
    "charge_reset": (0.12961e-15, 1e-4),
    "charge_clamp": (-2.28469e-15, 1e-5),
    "tau_buffer": (63.139e-9, 1e-6),
    "tau_dac": (84.9122e-9, 1e-6),
}


def test_recorded_block_run_gives_hand_worked_parameters():
    print("block records: Cint, k, the branches and the chopped gain from the recorded tt run")
    records = model.parse_block_log(BLOCKS.read_text())
    params = model.column_params(records, 27.0, [0])
    params.update(model.switch_params(records, params))
    params.update(model.chop_params(records, params, model.quiet_code(records)))
    params.update(model.wake_params(records))
    for name, (value, tolerance) in RECORDED.items():
        assert params[name] == pytest.approx(value, rel=tolerance), name
    k = params["cc"] / (params["cc"] + params["ch"] + params["cp"])
    assert k == pytest.approx(0.778629, rel=1e-6)


def chop_records(code=2, still=(-0.150, 0.130), chopped=(-0.148, 0.131), toggles=20, spans=(3.945e-6,) * 4):
    """Chop records in the deck's form: the step at +75 nA, then at -75 nA."""
    lines = []
    steps = [(0, still[0], "75e-9"), (0, still[1], "-75e-9"),
             (toggles, chopped[0], "75e-9"), (toggles, chopped[1], "-75e-9")]
    for (count, step, inject), span in zip(steps, spans):
        lines.append(f"model: chop code {code} toggles {count} inject {inject} span {span} step {step}")
    return "\n".join(lines)


def test_chop_records_give_the_gain_and_charge_per_toggle():
    print("chop records: a chopped slope 1 % short and 1 fC a toggle")
    cint = 2e-12
    still_slope = -2.0e6
    drift = 0.01
    # chopped: 99 % of the still slope, the still drift so scaled, and 20 toggles of 1 fC less 10 mV
    chopped_drift = 0.99 * drift - 20 * 1e-15 / cint
    still = (drift + still_slope * 75e-9, drift - still_slope * 75e-9)
    chopped = (chopped_drift + 0.99 * still_slope * 75e-9, chopped_drift - 0.99 * still_slope * 75e-9)
    records = model.parse_block_log(chop_records(still=still, chopped=chopped))
    params = model.chop_params(records, {"cint": cint}, 2)
    assert params["chop_gain"] == pytest.approx(0.99, rel=1e-9)
    assert params["charge_chop_ab"] == pytest.approx(1e-15, rel=1e-6)
    assert params["charge_chop_ba"] == params["charge_chop_ab"]

    # the same records in the other order, and the patterns swapped
    lines = chop_records(still=still, chopped=chopped).splitlines()
    reordered = model.parse_block_log("\n".join(reversed(lines)))
    assert model.chop_params(reordered, {"cint": cint}, 2) == pytest.approx(params)
    swapped = model.parse_block_log(chop_records(still=chopped, chopped=still))
    assert model.chop_params(swapped, {"cint": cint}, 2)["chop_gain"] == pytest.approx(1 / 0.99)


def test_bad_chop_records_fail():
    print("chop records: a wrong code, a lost run, one current twice and a rising vo fail")
    params = {"cint": 2e-12}
    with pytest.raises(MeasureError):
        model.chop_params(model.parse_block_log(chop_records(code=3)), params, 2)
    lines = chop_records().splitlines()
    with pytest.raises(MeasureError):
        model.chop_params(model.parse_block_log("\n".join(lines[:3])), params, 2)
    twice = "\n".join(lines[:3] + [lines[2]])
    with pytest.raises(MeasureError):
        model.chop_params(model.parse_block_log(twice), params, 2)
    with pytest.raises(MeasureError):
        model.chop_params(model.parse_block_log(chop_records(chopped=(0.131, -0.148))), params, 2)
    with pytest.raises(MeasureError):
        model.chop_params(model.parse_block_log(chop_records(toggles=0)), params, 2)
    with pytest.raises(MeasureError):
        model.parse_block_log(chop_records().replace("step 0.13", "step 0.1.3"))


def test_chop_runs_over_unlike_spans_fail():
    print("chop records: a run whose samples span 10 ns less fails, whichever run it is")
    params = {"cint": 2e-12}
    for index in range(4):
        spans = [3.945e-6] * 4
        spans[index] = 3.935e-6
        with pytest.raises(MeasureError):
            model.chop_params(model.parse_block_log(chop_records(spans=spans)), params, 2)
    without = chop_records().replace(" span 3.945e-06", "")
    with pytest.raises(MeasureError):
        model.chop_params(model.parse_block_log(without), params, 2)


def test_quiet_code_picks_the_least_current_in_either_order():
    print("quiet code: -3 nA beats +5 nA, both ways round")
    first = "model: dac code 0 into 5e-9\nmodel: dac code 2 into -3e-9"
    second = "model: dac code 2 into -3e-9\nmodel: dac code 0 into 5e-9"
    assert model.quiet_code(model.parse_block_log(first)) == 2
    assert model.quiet_code(model.parse_block_log(second)) == 2
    with pytest.raises(MeasureError):
        model.quiet_code({})


def test_garbled_or_missing_block_records_fail():
    print("block records: a garbled line, a missing divider and an empty value fail")
    text = BLOCKS.read_text()
    with pytest.raises(MeasureError):
        model.parse_block_log(text.replace("ratio 0.778629", "ratio 0.77x"))
    with pytest.raises(MeasureError):
        model.parse_block_log(text + "model: cds level  output  leak \n")
    without = "\n".join(line for line in text.splitlines() if "divider" not in line)
    with pytest.raises(MeasureError):
        model.column_params(model.parse_block_log(without), 27.0, [0])
    without = "\n".join(line for line in text.splitlines() if "model: switch" not in line)
    records = model.parse_block_log(without)
    with pytest.raises(MeasureError):
        model.switch_params(records, model.column_params(records, 27.0, [0]))
    with pytest.raises(MeasureError):
        model.column_params(model.parse_block_log(text), 27.0, [0, 5])
    without = "\n".join(line for line in text.splitlines() if "toggles 20 inject -75e-9" not in line)
    records = model.parse_block_log(without)
    with pytest.raises(MeasureError):
        model.chop_params(records, model.column_params(records, 27.0, [0]), 0)
    without = "\n".join(line for line in text.splitlines() if "model: wake " not in line)
    with pytest.raises(MeasureError):
        model.wake_params(model.parse_block_log(without))


# the model in Icarus at its drawn values
@needs_icarus
def test_model_ramp_follows_the_drawn_transfer(tmp_path):
    print("model: ramp at drawn values against Tint Cc / ((Cc + Ch + Cp) Cint)")
    conductance = 1.0 / 20e3
    steps = [-0.004, 0.0, 0.004]
    levels, _ = model.run_model(tmp_path, [dict(dg=dg) for dg in steps])
    currents = [0.3 * conductance * dg for dg in steps]
    slope = (levels[2]["out"] - levels[0]["out"]) / (currents[2] - currents[0])
    # Tint Cc / ((Cc + Ch + Cp) Cint) with the plan's 0.08 pF of Cp, 1.504e6 V/A
    ideal = 4e-6 * 1e-12 / ((1e-12 + 0.25e-12 + 0.08e-12) * 2e-12)
    assert slope == pytest.approx(ideal, rel=2e-3)

    # a warmer pixel reads positive, above the zero read
    assert levels[2]["out"] > levels[1]["out"] + 0.05
    assert levels[0]["out"] < levels[1]["out"] - 0.05


@needs_icarus
def test_model_refuses_an_unknown_parameter(tmp_path):
    print("model: an unknown parameter name fails the run")
    params = tmp_path / "bad.params"
    params.write_text(DRAWN.read_text() + "cinnt 2e-12\n")
    with pytest.raises(MeasureError):
        model.run_model(tmp_path, [dict(dg=0.0)], params.resolve())
    assert "unknown parameter cinnt" in (tmp_path / "model.log").read_text()


def drawn_with(tmp_path, name, **changes):
    """The drawn parameter file with some values changed, or left out where the value is None."""
    lines = []
    for line in DRAWN.read_text().splitlines():
        key = line.split()[0] if line.strip() else ""
        if key in changes:
            if changes[key] is not None:
                lines.append(f"{key} {changes[key]}")
        else:
            lines.append(line)
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path.resolve()


@needs_icarus
def test_model_scales_its_ramp_by_the_chopped_gain(tmp_path):
    print("model: chop_gain 0.5 halves the ramp's slope, and a toggle charge moves the zero read")
    steps = [-0.004, 0.0, 0.004]
    drawn, _ = model.run_model(tmp_path / "drawn", [dict(dg=dg) for dg in steps], DRAWN.resolve())
    params = drawn_with(tmp_path, "half.params", chop_gain=0.5)
    half, _ = model.run_model(tmp_path / "half", [dict(dg=dg) for dg in steps], params)
    slope = drawn[2]["out"] - drawn[0]["out"]
    assert half[2]["out"] - half[0]["out"] == pytest.approx(0.5 * slope, rel=1e-3)

    # 20 toggles of 0.1 fC on 2 pF move vo by -1 mV, so the output rises by k = 1 / 1.33 times 1 mV
    params = drawn_with(tmp_path, "charged.params", charge_chop_ab="1e-16", charge_chop_ba="1e-16")
    charged, _ = model.run_model(tmp_path / "charged", [dict(dg=0.0)], params)
    assert charged[0]["out"] - drawn[1]["out"] == pytest.approx(0.752e-3, rel=0.02)


@needs_icarus
def test_model_reads_the_drawn_file_as_its_drawn_values(tmp_path):
    print("model: the drawn values written out read as the model with no file")
    steps = [-0.004, 0.004]
    bare, _ = model.run_model(tmp_path / "bare", [dict(dg=dg) for dg in steps])
    given, _ = model.run_model(tmp_path / "given", [dict(dg=dg) for dg in steps], DRAWN.resolve())
    assert [read["out"] for read in given] == pytest.approx([read["out"] for read in bare], abs=1e-9)


@needs_icarus
@pytest.mark.parametrize("name", ["col_cap", "col_rest_s", "tau_buffer", "cp", "step_ns", "curve_err_b_1",
                                  "buffer_out_0"])
def test_model_stops_on_a_missing_parameter(tmp_path, name):
    print(f"model: a file without {name} stops the model, naming it")
    params = drawn_with(tmp_path, "short.params", **{name: None})
    with pytest.raises(MeasureError):
        model.run_model(tmp_path, [dict(dg=0.0)], params)
    assert f"lacks {name}" in (tmp_path / "model.log").read_text()


@needs_icarus
def test_model_stops_on_a_code_without_current(tmp_path):
    print("model: a read at code 5, which the file gives no current for, stops the model")
    with pytest.raises(MeasureError):
        model.run_model(tmp_path, [dict(code=5, dg=0.0)], DRAWN.resolve())
    assert "no dac_p5" in (tmp_path / "model.log").read_text()


@needs_icarus
def test_model_refuses_lsb_a_or_a_repeated_parameter(tmp_path):
    print("model: lsb_a in a file, and a parameter given twice, stop the model")
    params = tmp_path / "lsb.params"
    params.write_text(DRAWN.read_text() + "lsb_a 15e-9\n")
    with pytest.raises(MeasureError):
        model.run_model(tmp_path / "lsb", [dict(dg=0.0)], params.resolve())
    params = tmp_path / "twice.params"
    params.write_text(DRAWN.read_text() + "cint 2.1e-12\n")
    with pytest.raises(MeasureError):
        model.run_model(tmp_path / "twice", [dict(dg=0.0)], params.resolve())
    assert "cint given twice" in (tmp_path / "twice" / "model.log").read_text()


@needs_icarus
def test_written_parameters_run_the_model(tmp_path):
    print("model: a parameter file written from block records gives every parameter the model needs")
    records = model.parse_block_log("\n".join([column_records(), SWITCH_RECORDS, WAKE_RECORDS,
                                               chop_records(code=0)]))
    params = model.column_params(records, 27.0, [0, 2])
    params.update(model.switch_params(records, params))
    params.update(model.chop_params(records, params, 0))
    params.update(model.wake_params(records))
    path = model.write_params(tmp_path / "written.params", params, "synthetic records")
    levels, _ = model.run_model(tmp_path, [dict(dg=0.0), dict(code=2, dg=0.0)], path)
    # Code 2 adds 30 nA for 4 us on 2 pF at k = 0.75, or 45 mV, times the chopped
    # gain 0.279 / 0.280, over 1 + x with x = 1.1e-4 S / (1e9 x 2 pF), less about
    # G Tint / (2 A Cint) = 1 % that col follows vo at the curve's gain of 1e4,
    # and times the buffer's 0.999: 45 x 0.9964 / 1.055 x 0.99 x 0.999 = 42.0 mV.
    assert levels[1]["out"] - levels[0]["out"] == pytest.approx(0.0420, rel=0.01)


def test_ota_gain_in_db_and_a_curve_without_slope_fails():
    assert model.ota_gain_min_db([1e4, 3e4]) == pytest.approx(80.0)
    assert model.ota_gain_min_db([3e4, 1e4]) == pytest.approx(80.0)
    for slopes in ([], [0.0, 1e4]):
        with pytest.raises(MeasureError):
            model.ota_gain_min_db(slopes)
