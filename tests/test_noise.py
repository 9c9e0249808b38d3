"""Folding of the noise bench's spectra."""

import numpy as np
import pytest

from vencol import noise
from vencol.measure import MeasureError

FREQ = np.logspace(-1, 9, 401)


def write_spectrum(path, density):
    np.savetxt(path, np.column_stack([FREQ, np.full_like(FREQ, density)]))


def bench_folder(tmp_path, dac_densities, ota=5e-9, codes=(0, 8, 63, -63)):
    for index in range(3):
        write_spectrum(tmp_path / f"noise_ota_{index}", ota)
    for index, density in enumerate(dac_densities):
        write_spectrum(tmp_path / f"noise_dac_{index}", density)
    write_spectrum(tmp_path / "noise_buffer", 1e-12)
    lines = [f"dac: code {code} current 0" for code in codes]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    return tmp_path


def test_white_ota_noise_folds_to_its_known_answer(tmp_path):
    figures = noise.fold(bench_folder(tmp_path, [1e-15] * 4), 27.0)
    # 5 nV per root hertz through 1e-4 S on 2 pF for 4 us, times 0.752
    assert figures["ota_mv"] == pytest.approx(0.266, rel=0.03)


def test_row_takes_the_larger_of_codes_0_and_8_in_either_order(tmp_path):
    quiet, loud = 1e-14, 4e-14
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    first = noise.fold(bench_folder(tmp_path / "a", [quiet, loud, 1e-15, 1e-15]), 27.0)
    second = noise.fold(bench_folder(tmp_path / "b", [loud, quiet, 1e-15, 1e-15]), 27.0)
    assert first["cds_rms_mv"] == pytest.approx(second["cds_rms_mv"])
    assert first["cds_rms_mv"] == pytest.approx(first["total_p8_mv"])
    assert second["cds_rms_mv"] == pytest.approx(second["total_p0_mv"])


def test_full_code_figure_sees_code_63(tmp_path):
    figures = noise.fold(bench_folder(tmp_path, [1e-15, 1e-15, 3e-12, 1e-15]), 27.0)
    assert figures["cds_rms_full_mv"] == pytest.approx(figures["total_p63_mv"])
    assert figures["cds_rms_full_mv"] > 2 * figures["cds_rms_mv"]


def test_missing_spectrum_or_garbled_log_fails(tmp_path):
    folder = bench_folder(tmp_path, [1e-15] * 4)
    (folder / "noise_dac_2").unlink()
    with pytest.raises(MeasureError):
        noise.fold(folder, 27.0)
    folder = bench_folder(tmp_path, [1e-15] * 4)
    (folder / "run.log").write_text("dac: code eight current 0\n")
    with pytest.raises(MeasureError):
        noise.fold(folder, 27.0)
