"""Folding of the noise bench's spectra."""

import math

import numpy as np
import pytest

from vencol import measure, noise
from vencol.measure import MeasureError

FREQ = np.logspace(-1, 9, 201)
CYCLE = 100e-9


def write_spectrum(path, density):
    np.savetxt(path, np.column_stack([FREQ, np.broadcast_to(density, FREQ.shape)]))


def bench_folder(tmp_path, dac_densities, pre=5e-9, post=1e-15, codes=(0, 8, 63, -63), gate=1e-12):
    for level in range(3):
        for state in ("a", "b"):
            write_spectrum(tmp_path / f"noise_ota_{state}_{level}_pre", pre)
            write_spectrum(tmp_path / f"noise_ota_{state}_{level}_post", post)
    for index, density in enumerate(dac_densities):
        write_spectrum(tmp_path / f"noise_dac_{index}", density)
    write_spectrum(tmp_path / "noise_buffer", 1e-12)
    lines = [f"dac: code {code} current 0" for code in codes] + [f"ota: gate_farad {gate}"]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    return tmp_path


def fold(density, cycles, chopped):
    signs = measure.chop_signs(cycles) if chopped else None
    return measure.folded_integrator_rms(FREQ, density, 1.0, cycles * CYCLE,
                                         signs=signs, cycle=CYCLE if chopped else None)


def test_chop_pattern_ends_every_tint_in_a_whole_a_cycle():
    assert list(measure.chop_signs(8)) == [1, -1, -1, 1, 1, -1, -1, 1]
    assert list(measure.chop_signs(6)) == [-1, 1, 1, -1, -1, 1]
    for tint in (40, 41, 42, 43):
        assert measure.chop_signs(tint)[-1] == 1


def test_white_ota_noise_folds_to_its_known_answer(tmp_path):
    figures = noise.fold(bench_folder(tmp_path, [1e-15] * 4), 27.0)
    # 5 nV per root hertz through 1e-4 S on 2 pF for 4 us, times 0.752
    assert figures["ota_chopped_mv"] == pytest.approx(0.266, rel=0.03)
    assert figures["ota_unchopped_mv"] < 1e-4


def test_white_noise_folds_alike_with_and_without_chopping():
    # both windows hold tint of energy, so white noise cannot tell them apart
    white = np.full_like(FREQ, 5e-9)
    plain, chopped = fold(white, 40, False), fold(white, 40, True)
    assert plain == pytest.approx(5e-9 * math.sqrt(4e-6 / 2), rel=0.01)
    assert chopped == pytest.approx(plain, rel=0.01)


def test_offset_cancels_at_tint_40_and_leaves_one_cycle_at_41():
    weight = noise.TRANSFER * 1e-4 / noise.CINT
    assert noise.TRANSFER == pytest.approx(0.752, rel=0.01)
    assert measure.chopped_offset_to_out(1e-3, weight, measure.chop_signs(40), CYCLE) == 0.0
    assert measure.chopped_offset_to_out(1e-3, weight, measure.chop_signs(42), CYCLE) == 0.0
    # one unpaired A cycle: 1e-4 S x 1 mV x 100 ns / 2 pF x 0.752 = 3.76 mV
    odd = measure.chopped_offset_to_out(1e-3, weight, measure.chop_signs(41), CYCLE)
    assert odd == pytest.approx(3.76e-3, rel=0.01)


def test_flicker_folds_to_nearly_nothing_with_chopping():
    # The chopped window holds its energy (tint / 2) near 2.5 MHz, so 1/f
    # noise of K / f leaves about K tint / (2 x 2.5 MHz), against about
    # K tint^2 ln(1 / (2 pi 0.1 Hz tint)) unchopped: a ratio near 1/17 in rms.
    flicker = np.sqrt(1e-12 / FREQ)
    ratio = fold(flicker, 40, True) / fold(flicker, 40, False)
    assert 1 / 30 < ratio < 1 / 10


def test_odd_tint_leaves_one_cycle_of_flicker():
    # the unpaired cycle folds like a 100 ns window, in quadrature with the rest
    flicker = np.sqrt(1e-12 / FREQ)
    one_cycle = measure.folded_integrator_rms(FREQ, flicker, 1.0, CYCLE)
    expected = math.hypot(fold(flicker, 40, True) * math.sqrt(41 / 40), one_cycle)
    assert fold(flicker, 41, True) == pytest.approx(expected, rel=0.05)
    assert fold(flicker, 41, True) > 1.1 * fold(flicker, 40, True)


def test_chopper_gate_charge_known_answer():
    # 20 toggles in tint 40, each 2 kT C of charge variance with C = 1 pF at 27 C
    charge = noise.chopper_charge_rms(1e-12, 27.0)
    assert charge == pytest.approx(math.sqrt(20 * 2 * 1.380649e-23 * 300.15 * 1e-12), rel=1e-6)
    assert noise.TRANSFER / noise.CINT * charge == pytest.approx(0.153e-3, rel=0.02)


def test_row_takes_the_larger_of_codes_0_and_8_in_either_order(tmp_path):
    quiet, loud = 1e-14, 4e-14
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    first = noise.fold(bench_folder(tmp_path / "a", [quiet, loud, 1e-15, 1e-15]), 27.0)
    second = noise.fold(bench_folder(tmp_path / "b", [loud, quiet, 1e-15, 1e-15]), 27.0)
    assert first["cds_rms_mv"] == pytest.approx(second["cds_rms_mv"])
    assert first["cds_rms_mv"] == pytest.approx(first["total_p8_mv"])
    assert second["cds_rms_mv"] == pytest.approx(second["total_p0_mv"])


def test_ota_terms_take_the_louder_state_in_either_order(tmp_path):
    folder = bench_folder(tmp_path, [1e-15] * 4)
    write_spectrum(folder / "noise_ota_b_2_pre", 1e-8)
    loud_b = noise.fold(folder, 27.0)["ota_chopped_mv"]
    write_spectrum(folder / "noise_ota_b_2_pre", 5e-9)
    write_spectrum(folder / "noise_ota_a_0_pre", 1e-8)
    loud_a = noise.fold(folder, 27.0)["ota_chopped_mv"]
    assert loud_a == pytest.approx(loud_b)
    assert loud_a == pytest.approx(2 * 0.266, rel=0.03)


def test_full_code_figure_sees_code_63(tmp_path):
    figures = noise.fold(bench_folder(tmp_path, [1e-15, 1e-15, 3e-12, 1e-15]), 27.0)
    assert figures["cds_rms_full_mv"] == pytest.approx(figures["total_p63_mv"])
    assert figures["cds_rms_full_mv"] > 2 * figures["cds_rms_mv"]


def test_missing_spectrum_garbled_log_or_gate_fails(tmp_path):
    folder = bench_folder(tmp_path, [1e-15] * 4)
    (folder / "noise_dac_2").unlink()
    with pytest.raises(MeasureError):
        noise.fold(folder, 27.0)
    folder = bench_folder(tmp_path, [1e-15] * 4)
    (folder / "noise_ota_b_1_post").unlink()
    with pytest.raises(MeasureError):
        noise.fold(folder, 27.0)
    folder = bench_folder(tmp_path, [1e-15] * 4)
    (folder / "run.log").write_text("dac: code eight current 0\n")
    with pytest.raises(MeasureError):
        noise.fold(folder, 27.0)
    folder = bench_folder(tmp_path, [1e-15] * 4, gate="none")
    with pytest.raises(MeasureError):
        noise.fold(folder, 27.0)
