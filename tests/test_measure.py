"""Known answers for the measurement code."""

import math

import numpy as np
import pytest

from vencol import measure
from vencol.measure import MeasureError


def test_ideal_gain_at_drawn_values():
    assert measure.ideal_gain_v_per_a(4e-6, 1e-12, 0.25e-12, 2e-12) == pytest.approx(1.6e6)


def test_gain_error_zero_for_ideal_pair():
    ideal = 1.6e6
    assert measure.gain_error_pct(0.1, -0.1, 62.5e-9, -62.5e-9, ideal) == pytest.approx(0.0, abs=1e-9)


def test_gain_error_catches_low_gain_and_swapped_sign():
    ideal = 1.6e6
    assert measure.gain_error_pct(0.05, -0.05, 62.5e-9, -62.5e-9, ideal) == pytest.approx(-50.0)
    assert measure.gain_error_pct(-0.1, 0.1, 62.5e-9, -62.5e-9, ideal) == pytest.approx(-200.0)


def test_gain_error_rejects_equal_inputs_and_nan():
    with pytest.raises(MeasureError):
        measure.gain_error_pct(0.1, -0.1, 1e-9, 1e-9, 1.6e6)
    with pytest.raises(MeasureError):
        measure.gain_error_pct(float("nan"), -0.1, 1e-9, -1e-9, 1.6e6)


def bowed_ramp(inl_fraction):
    x = np.arange(-10, 11, dtype=float)
    spread = np.mean(x ** 2)
    bow = inl_fraction * 0.15 / (100.0 - spread)
    y = 0.014 * x + bow * x ** 2
    return x * 1e-8, y


def test_inl_of_a_known_bow():
    inputs, outputs = bowed_ramp(0.005)
    zero = outputs[10]
    assert measure.inl_pct(inputs, outputs, zero) == pytest.approx(0.5, rel=0.02)


def test_inl_of_a_straight_line_is_zero():
    inputs = np.linspace(-1e-7, 1e-7, 21)
    outputs = 1.5e6 * inputs + 0.01
    assert measure.inl_pct(inputs, outputs, outputs[10]) == pytest.approx(0.0, abs=1e-9)


def test_inl_keeps_reads_within_full_scale_only():
    inputs, outputs = bowed_ramp(0.005)
    outputs = outputs.copy()
    outputs[0] = 0.5
    # the far read leaves the fit and the bow of the others stays near 0.5 %
    result = measure.inl_pct(inputs, outputs, outputs[10])
    assert 0.3 < result < 0.6


def test_inl_needs_fifteen_reads():
    inputs = np.linspace(-1e-7, 1e-7, 10)
    with pytest.raises(MeasureError):
        measure.inl_pct(inputs, 1e6 * inputs, 0.0)


def test_inl_rejects_garbled_input():
    with pytest.raises(MeasureError):
        measure.inl_pct([1, 2, 3], [1, 2], 0.0)
    with pytest.raises(MeasureError):
        measure.inl_pct([], [], 0.0)


def test_rejection_known_answer_and_order():
    assert measure.rejection_db(48e-3, 0.48e-3) == pytest.approx(40.0)
    assert measure.rejection_db(48e-3, -0.48e-3) == pytest.approx(40.0)
    assert measure.rejection_db(0.48e-3, 48e-3) == pytest.approx(-40.0)


def test_rejection_fails_when_the_pixel_moves_nothing():
    with pytest.raises(MeasureError):
        measure.rejection_db(0.0, 1e-3)


def test_settle_flat_sweep_settles_at_first_wake():
    wakes = [0.5, 0.7, 0.9, 1.1]
    assert measure.settle_time(wakes, [0.1, 0.1, 0.1, 0.1], 0.1) == pytest.approx(0.5)


def test_settle_ringing_sweep():
    wakes = [0.5 + 0.2 * i for i in range(13)]
    reads = [0.1 + 0.004 * (-1) ** i * math.exp(-i / 2.0) for i in range(13)]
    # deviations 4.0, 2.4, 1.5, 0.89 mV: the fourth wake (1.1 us) is the first inside 1 mV for good
    assert measure.settle_time(wakes, reads, 0.1) == pytest.approx(1.1)


def test_settle_ignores_an_early_crossing():
    wakes = [0.5, 0.7, 0.9, 1.1, 1.3]
    reads = [0.1, 0.1015, 0.1002, 0.1002, 0.1001]
    assert measure.settle_time(wakes, reads, 0.1) == pytest.approx(0.9)


def test_settle_order_of_input_does_not_matter():
    wakes = [1.3, 0.5, 1.1, 0.9, 0.7]
    reads = [0.1001, 0.1, 0.1002, 0.1002, 0.1015]
    assert measure.settle_time(wakes, reads, 0.1) == pytest.approx(0.9)


def test_settle_fails_when_never_settled_or_missing():
    with pytest.raises(MeasureError):
        measure.settle_time([0.5, 0.7], [0.11, 0.12], 0.1)
    with pytest.raises(MeasureError):
        measure.settle_time([0.5, 0.7], [0.1, None], 0.1)
    with pytest.raises(MeasureError):
        measure.settle_time([], [], 0.1)


def test_white_noise_folds_to_the_budget_figure():
    freq = np.logspace(-1, 9, 2001)
    density = np.full_like(freq, 5e-9)
    rms = measure.otavoltage_to_out_rms(freq, density, 1e-4, 2e-12, 0.75, 4e-6)
    assert rms == pytest.approx(0.265e-3, rel=0.03)


def test_folding_scales_with_conductance_and_time():
    freq = np.logspace(-1, 9, 2001)
    density = np.full_like(freq, 5e-9)
    base = measure.otavoltage_to_out_rms(freq, density, 1e-4, 2e-12, 0.75, 4e-6)
    assert measure.otavoltage_to_out_rms(freq, density, 2e-4, 2e-12, 0.75, 4e-6) == pytest.approx(2 * base, rel=1e-6)
    assert measure.otavoltage_to_out_rms(freq, density, 1e-4, 2e-12, 0.75, 16e-6) == pytest.approx(2 * base, rel=0.03)


def test_current_noise_known_answer():
    # shot noise of 945 nA over 4 us: sqrt(q I T) on 2 pF times 0.75
    freq = np.logspace(-1, 9, 2001)
    current = 945e-9
    density = np.full_like(freq, math.sqrt(2 * 1.602e-19 * current))
    expected = 0.75 * math.sqrt(1.602e-19 * current * 4e-6) / 2e-12
    assert measure.current_to_out_rms(freq, density, 2e-12, 0.75, 4e-6) == pytest.approx(expected, rel=0.03)


def test_folding_rejects_garbled_spectra():
    with pytest.raises(MeasureError):
        measure.folded_integrator_rms([1, 2], [1e-9], 1.0, 4e-6)
    with pytest.raises(MeasureError):
        measure.folded_integrator_rms([2, 1], [1e-9, 1e-9], 1.0, 4e-6)
    with pytest.raises(MeasureError):
        measure.folded_integrator_rms([1, 2], [1e-9, float("nan")], 1.0, 4e-6)


def test_ktc_known_answer():
    assert measure.ktc_rms(1e-12, 27.0) == pytest.approx(64.4e-6, rel=0.01)


def test_bolometer_follows_substrate_temperature():
    assert measure.bolometer_ohm(27.0) == pytest.approx(20e3)
    assert measure.bolometer_ohm(85.0) == pytest.approx(6270, rel=0.01)
    assert measure.bolometer_ohm(-20.0) == pytest.approx(51.2e3, rel=0.01)


def test_rejection_fails_when_the_common_change_is_zero():
    with pytest.raises(MeasureError):
        measure.rejection_db(48e-3, 0.0)


def test_print_figures_refuses_a_figure_that_is_not_finite(capsys):
    for value in (math.inf, -math.inf, math.nan, None):
        with pytest.raises(MeasureError):
            measure.print_figures({"good": 1.0, "bad": value})
    assert capsys.readouterr().out == ""
    measure.print_figures({"rejection_db": 41.5})
    assert capsys.readouterr().out == "rejection_db = 41.5\n"
