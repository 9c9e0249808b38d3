"""Model bench measurements and the column model in Icarus."""

import shutil
from pathlib import Path

import pytest

from vencol import model
from vencol.measure import MeasureError

CASES = Path(__file__).parent / "cases"
BLOCKS = CASES / "model_blocks_tt.log"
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
def test_block_records_give_known_parameters():
    print("block records: Cint, G / wu, k and the branches from a recorded tt run")
    records = model.parse_block_log(BLOCKS.read_text())
    params = model.column_params(records, 27.0, [0, 2])
    params.update(model.switch_params(records, params))
    params.update(model.chop_params(records, params, model.quiet_code(records)))
    params.update(model.wake_params(records))
    assert params["cint"] == pytest.approx(2.0247e-12, rel=1e-3)
    k = params["cc"] / (params["cc"] + params["ch"] + params["cp"])
    assert k == pytest.approx(0.77860, rel=1e-4)
    assert params["pixel_series_ohm"] == pytest.approx(147.5, abs=1.0)
    assert params["blind_series_ohm"] == pytest.approx(146.6, abs=1.0)
    assert params["dac_p2"] - params["dac_p0"] == pytest.approx(30.1e-9, rel=1e-3)
    assert params["curve_err_a_0"] == pytest.approx(8.500e-5, rel=1e-3)
    assert params["rrst"] == pytest.approx(59619.5)
    # the clamp's step less k times vo's, on the cds node's capacitance
    assert params["charge_clamp"] == pytest.approx(
        params["cc"] / k * (-0.0014393 - k * 0.0004043), rel=1e-6)
    figures = model.block_figures(params, records)
    assert figures["hold_x_pct"] == pytest.approx(3.4, abs=0.2)
    assert figures["ota_offset_uv"] == pytest.approx(80.0, abs=0.1)
    assert params["tau_dac"] == pytest.approx(84.8e-9, rel=1e-3)
    assert params["chop_gain"] == pytest.approx(0.99646, abs=1e-5)


def chop_records(code=2, still=(-0.150, 0.130), chopped=(-0.148, 0.131), toggles=20):
    """Chop records in the deck's form: the step at +75 nA, then at -75 nA."""
    lines = []
    for count, (up, down) in ((0, still), (toggles, chopped)):
        lines.append(f"model: chop code {code} toggles {count} inject 75e-9 span 3.945e-6 step {up}")
        lines.append(f"model: chop code {code} toggles {count} inject -75e-9 span 3.945e-6 step {down}")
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


def test_recorded_chop_run_gives_a_small_loss():
    print("chop records: the recorded tt run keeps 99.6 % of the still gain")
    records = model.parse_block_log(BLOCKS.read_text())
    params = model.column_params(records, 27.0, [0, 2])
    chop = model.chop_params(records, params, model.quiet_code(records))
    assert chop["chop_gain"] == pytest.approx(0.9963, abs=5e-4)
    assert abs(chop["charge_chop_ab"]) < 1e-15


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
        model.parse_block_log(text.replace("ratio 0.77863", "ratio 0.77x"))
    with pytest.raises(MeasureError):
        model.parse_block_log(text + "model: cds level  output  leak \n")
    without = "\n".join(line for line in text.splitlines() if "divider" not in line)
    with pytest.raises(MeasureError):
        model.column_params(model.parse_block_log(without), 27.0, [0, 2])
    without = "\n".join(line for line in text.splitlines() if "model: switch" not in line)
    records = model.parse_block_log(without)
    with pytest.raises(MeasureError):
        model.switch_params(records, model.column_params(records, 27.0, [0, 2]))
    with pytest.raises(MeasureError):
        model.column_params(model.parse_block_log(text), 27.0, [0, 5])
    without = "\n".join(line for line in text.splitlines() if "toggles 20 inject -75e-9" not in line)
    records = model.parse_block_log(without)
    with pytest.raises(MeasureError):
        model.chop_params(records, model.column_params(records, 27.0, [0, 2]), 0)
    without = "\n".join(line for line in text.splitlines() if "model: wake " not in line)
    with pytest.raises(MeasureError):
        model.wake_params(model.parse_block_log(without))


# the model in Icarus at its drawn values
@needs_icarus
def test_model_ramp_follows_the_drawn_transfer(tmp_path):
    print("model: ramp at drawn values against Tint Cc / ((Cc + Ch) Cint)")
    conductance = 1.0 / 20e3
    steps = [-0.004, 0.0, 0.004]
    levels, _ = model.run_model(tmp_path, [dict(dg=dg) for dg in steps])
    currents = [0.3 * conductance * dg for dg in steps]
    slope = (levels[2]["out"] - levels[0]["out"]) / (currents[2] - currents[0])
    ideal = 4e-6 * 1e-12 / ((1e-12 + 0.25e-12) * 2e-12)
    assert slope == pytest.approx(ideal, rel=2e-3)

    # a warmer pixel reads positive, above the zero read
    assert levels[2]["out"] > levels[1]["out"] + 0.05
    assert levels[0]["out"] < levels[1]["out"] - 0.05


@needs_icarus
def test_model_refuses_an_unknown_parameter(tmp_path):
    print("model: an unknown parameter name fails the run")
    params = tmp_path / "bad.params"
    params.write_text("cint 2e-12\ncinnt 2e-12\n")
    with pytest.raises(MeasureError):
        model.run_model(tmp_path, [dict(dg=0.0)], params)


@needs_icarus
def test_model_scales_its_ramp_by_the_chopped_gain(tmp_path):
    print("model: chop_gain 0.5 halves the ramp's slope, and a toggle charge moves the zero read")
    steps = [-0.004, 0.0, 0.004]
    drawn, _ = model.run_model(tmp_path / "drawn", [dict(dg=dg) for dg in steps])
    params = tmp_path / "half.params"
    params.write_text("chop_gain 0.5\n")
    half, _ = model.run_model(tmp_path / "half", [dict(dg=dg) for dg in steps], params.resolve())
    slope = drawn[2]["out"] - drawn[0]["out"]
    assert half[2]["out"] - half[0]["out"] == pytest.approx(0.5 * slope, rel=1e-3)

    # 20 toggles of 0.1 fC on 2 pF move vo by -1 mV, so the output rises by k times 1 mV
    params.write_text("charge_chop_ab 1e-16\ncharge_chop_ba 1e-16\n")
    charged, _ = model.run_model(tmp_path / "charged", [dict(dg=0.0)], params.resolve())
    assert charged[0]["out"] - drawn[1]["out"] == pytest.approx(0.8e-3, rel=0.05)


def test_ota_gain_in_db_and_a_curve_without_slope_fails():
    assert model.ota_gain_min_db([1e4, 3e4]) == pytest.approx(80.0)
    assert model.ota_gain_min_db([3e4, 1e4]) == pytest.approx(80.0)
    for slopes in ([], [0.0, 1e4]):
        with pytest.raises(MeasureError):
            model.ota_gain_min_db(slopes)
