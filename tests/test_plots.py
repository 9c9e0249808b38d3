"""Arithmetic and inputs of the datasheet curves."""

import math
from pathlib import Path

import numpy as np
import pytest

from vencol import plots
from vencol.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def write_trim_sample(spec, index, untrimmed_out, corner="tt"):
    folder = spec / "trim" / f"{corner}_sample_{index}"
    folder.mkdir(parents=True)
    lines = [f"read: index 0 code 0 dg 0 dgb 0 twake 20 tint 40 out {untrimmed_out}",
             "read: index 1 code 8 dg 0 dgb 0 twake 20 tint 40 out -0.1",
             "trim: code 1 out 0.002"]
    (folder / "reads.log").write_text("\n".join(lines) + "\n")


def write_dac_log(spec, corner, lsb_na):
    folder = spec / "dac" / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
        "dac: code 63 current 9.46E-07\n"
        f"lsb_na = {lsb_na}\n")


def loop_sweep(path, frequency, gain_db, phase_deg, header=plots.LOOP_COLUMNS):
    columns = [frequency] + [gain_db, phase_deg] * 4
    lines = [" ".join(header)] + [" ".join(f"{v:.10e}" for v in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def two_pole_loop(gbw=1e8, points_per_decade=40):
    # an integrator with a second pole at its own gain-bandwidth
    frequency = np.logspace(1, 10, 9 * points_per_decade + 1)
    loop = gbw / (1j * frequency) / (1 + 1j * frequency / gbw)
    return frequency, 20 * np.log10(np.abs(loop)), np.degrees(np.unwrap(np.angle(loop)))


# trim range

def test_bolometer_current_follows_the_tcr():
    assert plots.bolometer_current(27.0) == pytest.approx(15e-6)
    assert plots.bolometer_current(-20.0) == pytest.approx(0.3 / (20e3 * math.exp(0.94)))
    assert plots.bolometer_current(85.0) == pytest.approx(47.85e-6, rel=1e-3)


def test_trim_spread_known_answers():
    # 63 codes of 15 nA against 15 uA
    assert plots.trim_spread_pct(15.0, 27.0) == pytest.approx(6.3)
    # the cold bolometer carries 5.86 uA, the hot one 47.8 uA
    assert plots.trim_spread_pct(13.9, -20.0) == pytest.approx(14.94, abs=0.01)
    assert plots.trim_spread_pct(17.4, 85.0) == pytest.approx(2.29, abs=0.01)


def test_offset_before_trim_narrows_the_spread_for_either_sign():
    # 0.3 mV across two 20 kOhm bolometers is 30 nA of the 945 nA span
    assert plots.trim_spread_pct(15.0, 27.0, 0.3) == pytest.approx(6.1)
    assert plots.trim_spread_pct(15.0, 27.0, -0.3) == pytest.approx(6.1)


def test_trim_spread_rejects_a_dead_dac_or_an_offset_past_its_range():
    with pytest.raises(MeasureError):
        plots.trim_spread_pct(0.0, 27.0)
    with pytest.raises(MeasureError):
        plots.trim_spread_pct(15.0, 27.0, 10.0)


def test_trim_offset_is_the_worst_end_of_three_sigma(tmp_path):
    # 1.6 mV at out per nA and 1e-4 S: 16 mV reads as 0.1 mV at col
    for index, out in enumerate((0.016, 0.032, 0.048)):
        write_trim_sample(tmp_path / "up", index, out)
        write_trim_sample(tmp_path / "down", index, -out)
    assert plots.trim_offset_mv(tmp_path / "up") == pytest.approx(0.5)
    assert plots.trim_offset_mv(tmp_path / "down") == pytest.approx(0.5)


def test_trim_offset_needs_samples(tmp_path):
    write_trim_sample(tmp_path, 1, 0.016)
    with pytest.raises(MeasureError):
        plots.trim_offset_mv(tmp_path)


def test_trim_rows_take_each_corner_step(tmp_path):
    for index, out in enumerate((0.016, 0.032, 0.048)):
        write_trim_sample(tmp_path, index, out)
    for corner, lsb in (("tt", 15.0), ("ss_cold", 13.9), ("ff_hot", 17.4)):
        write_dac_log(tmp_path, corner, lsb)
    offset, rows = plots.trim_rows(tmp_path)
    assert offset == pytest.approx(0.5)
    assert [row["corner"] for row in rows] == ["tt", "ss_cold", "ff_hot"]
    # 945 nA less 50 nA of offset, against 15 uA
    assert rows[0]["spread_pct"] == pytest.approx(5.967, abs=0.001)
    assert rows[1]["lsb_na"] == 13.9


def test_dac_step_must_be_printed_once(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("lsb_na = 15.0\nlsb_na = 15.1\n")
    with pytest.raises(MeasureError):
        plots.log_figure(path, "lsb_na")
    path.write_text("sign_match_pct = 0.1\n")
    with pytest.raises(MeasureError):
        plots.log_figure(path, "lsb_na")
    path.write_text("lsb_na = fifteen\n")
    with pytest.raises(MeasureError):
        plots.log_figure(path, "lsb_na")
    with pytest.raises(MeasureError):
        plots.log_figure(tmp_path / "absent.log", "lsb_na")


# noise terms

def test_noise_terms_read_from_the_post_log():
    terms = plots.noise_terms(CASES / "plots_noise_post.log")
    assert list(terms) == [name for name, _ in plots.NOISE_TERMS]
    assert terms["ota_chopped_mv"] == pytest.approx(0.334963)
    assert terms["total_m63_mv"] == pytest.approx(0.829704)


def test_noise_terms_skip_the_bench_progress_lines(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("noise: pre, input pair: Xm0 sg13_lv_pmos\n"
                    + (CASES / "plots_noise_post.log").read_text()
                    + "noise: loop level 0, samples 1.1 us apart: 0.9563 mV rms at vo\n")
    assert plots.noise_terms(path)["ota_chopped_mv"] == pytest.approx(0.334963)
    path.write_text("loop level 0: 0.9563 mV\n" + (CASES / "plots_noise_post.log").read_text())
    with pytest.raises(MeasureError):
        plots.noise_terms(path)


def test_noise_terms_garbled_or_missing_fail(tmp_path):
    text = (CASES / "plots_noise_post.log").read_text()
    cases = {
        "garbled": text.replace("ktc_mv = 0.0654764", "ktc_mv 0.0654764"),
        "missing": "\n".join(line for line in text.splitlines() if not line.startswith("buffer_mv")),
        "not_a_number": text.replace("buffer_mv = 0.136685", "buffer_mv = nan"),
        "twice": text + "ktc_mv = 0.07\n",
    }
    for name, body in cases.items():
        path = tmp_path / f"{name}.log"
        path.write_text(body)
        with pytest.raises(MeasureError):
            plots.noise_terms(path)
    with pytest.raises(MeasureError):
        plots.noise_terms(tmp_path / "absent.log")


def test_noise_plot_fails_on_a_missing_corner(tmp_path):
    folder = tmp_path / "noise" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text((CASES / "plots_noise_post.log").read_text())
    with pytest.raises(MeasureError, match="ss_cold"):
        plots.plot_noise(tmp_path / "noise.png", tmp_path)


# ota loop gain

def test_loop_margin_of_a_two_pole_loop(tmp_path):
    # |T| = 1 where x^2 + x^4 = 1, x = f / gbw = 0.786, so 90 - atan(0.786) = 51.83 deg
    path = loop_sweep(tmp_path / "loop_gain", *two_pole_loop())
    loops = plots.read_loop_gain(path)
    crossing, margin = plots.upper_crossing(loops["frequency"], loops["ginta"], loops["pinta"])
    assert crossing == pytest.approx(0.786e8, rel=0.01)
    assert margin == pytest.approx(51.83, abs=0.2)


def test_loop_that_never_falls_through_unity_fails():
    frequency = np.logspace(1, 10, 100)
    with pytest.raises(MeasureError):
        plots.upper_crossing(frequency, np.full_like(frequency, 20.0), np.full_like(frequency, -90.0))


def test_loop_file_garbled_fails(tmp_path):
    frequency, gain, phase = two_pole_loop()
    with pytest.raises(MeasureError):
        plots.read_loop_gain(loop_sweep(tmp_path / "header", frequency, gain, phase,
                                        header=plots.LOOP_COLUMNS[:-1] + ("vout",)))
    path = loop_sweep(tmp_path / "body", frequency, gain, phase)
    path.write_text(path.read_text().replace("e+01", "e+0x", 1))
    with pytest.raises(MeasureError):
        plots.read_loop_gain(path)
    with pytest.raises(MeasureError):
        plots.read_loop_gain(loop_sweep(tmp_path / "short", frequency[:5], gain[:5], phase[:5]))
    with pytest.raises(MeasureError):
        plots.read_loop_gain(tmp_path / "absent")


def test_netlist_named_from_the_bench_cells(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench ota_loop\n* core, extracted by the project\n")
    assert plots.core_netlist(tmp_path) == "extracted core"
    (tmp_path / "cells.spice").write_text("* The cells of bench ota_loop\n* core\n")
    assert plots.core_netlist(tmp_path) == "core schematic"


def test_main_fails_plainly_without_a_run(tmp_path):
    assert plots.main(["plots", str(tmp_path / "absent")]) == 1
    assert plots.main(["plots", str(tmp_path)]) == 1
