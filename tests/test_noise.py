"""Folding of the noise bench's spectra."""

import math
from pathlib import Path

import numpy as np
import pytest

from vencol import measure, noise
from vencol.measure import MeasureError

FREQ = np.logspace(-1, 9, 201)
LOOP_FREQ = np.logspace(-1, 10, 441)
CYCLE = 100e-9
CASES = Path(__file__).parent / "cases"
CORE = (CASES / "noise_core.spice").read_text()


def write_spectrum(path, density):
    np.savetxt(path, np.column_stack([FREQ, np.broadcast_to(density, FREQ.shape)]))


def one_pole(density, pole_hz, freq=LOOP_FREQ):
    return density / np.sqrt(1.0 + (freq / pole_hz) ** 2)


def one_pole_sampled(density, pole_hz, delay):
    # integral of S0 / (1 + (f / fp)^2) 4 sin^2(pi f dt) from 0 to infinity
    return math.sqrt(math.pi * density ** 2 * pole_hz * (1.0 - math.exp(-2.0 * math.pi * pole_hz * delay)))


def write_loop(path, density):
    np.savetxt(path, np.column_stack([LOOP_FREQ, density]))


def bench_folder(tmp_path, dac_densities, pre=5e-9, post=1e-15, codes=(0, 8, 63, -63), gate=1e-12):
    for level in range(3):
        for state in ("a", "b"):
            write_spectrum(tmp_path / f"noise_ota_{state}_{level}_pre", pre)
            write_spectrum(tmp_path / f"noise_ota_{state}_{level}_post", post)
        write_loop(tmp_path / f"noise_loop_{level}", one_pole(50e-9, 10e6))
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


# broadband term sampled by the cds

def test_one_pole_spectrum_sampled_by_the_cds_known_answer():
    for delay in (1.1e-6, 1.5e-6):
        got = measure.cds_sampled_rms(LOOP_FREQ, one_pole(50e-9, 10e6), delay)
        assert got == pytest.approx(one_pole_sampled(50e-9, 10e6, delay), rel=0.01)
    # well above 1/dt the weight averages 2, so the sampled power is twice the band's
    assert one_pole_sampled(50e-9, 10e6, 1.1e-6) == pytest.approx(
        math.sqrt(2 * (50e-9) ** 2 * math.pi / 2 * 10e6), rel=1e-6)


def test_twice_the_bandwidth_gives_root_two_more():
    narrow = measure.cds_sampled_rms(LOOP_FREQ, one_pole(50e-9, 10e6), 1.1e-6)
    wide = measure.cds_sampled_rms(LOOP_FREQ, one_pole(50e-9, 20e6), 1.1e-6)
    assert wide / narrow == pytest.approx(math.sqrt(2), rel=0.01)


def test_slow_noise_cancels_in_the_cds_difference():
    # a pole at 1 kHz is far below 1/dt, so the two samples nearly agree
    slow = measure.cds_sampled_rms(LOOP_FREQ, one_pole(1e-6, 1e3), 1.1e-6)
    assert slow == pytest.approx(one_pole_sampled(1e-6, 1e3, 1.1e-6), rel=0.02)
    assert slow < 0.15 * measure.band_rms(LOOP_FREQ, one_pole(1e-6, 1e3))


def test_spectrum_cut_short_of_its_band_fails():
    with pytest.raises(MeasureError):
        measure.cds_sampled_rms(LOOP_FREQ, one_pole(50e-9, 5e9), 1.1e-6)
    short = LOOP_FREQ[LOOP_FREQ <= 2e7]
    with pytest.raises(MeasureError):
        measure.cds_sampled_rms(short, one_pole(50e-9, 10e6, short), 1.1e-6)


def test_garbled_sampled_spectrum_fails():
    density = one_pole(50e-9, 10e6)
    with pytest.raises(MeasureError):
        measure.cds_sampled_rms(LOOP_FREQ[::-1], density, 1.1e-6)
    with pytest.raises(MeasureError):
        measure.cds_sampled_rms(LOOP_FREQ, np.where(LOOP_FREQ > 1e6, np.nan, density), 1.1e-6)
    with pytest.raises(MeasureError):
        measure.cds_sampled_rms(LOOP_FREQ, -density, 1.1e-6)
    with pytest.raises(MeasureError):
        measure.cds_sampled_rms(LOOP_FREQ, density, 0.0)
    with pytest.raises(MeasureError):
        measure.cds_sampled_rms(LOOP_FREQ[:-1], density, 1.1e-6)


def test_broadband_figure_is_the_sampled_loop_at_out(tmp_path):
    figures = noise.fold(bench_folder(tmp_path, [1e-15] * 4), 27.0)
    expected = noise.TRANSFER * one_pole_sampled(50e-9, 10e6, 1.1e-6)
    assert figures["broadband_mv"] == pytest.approx(1e3 * expected, rel=0.01)


def test_broadband_takes_the_louder_level_in_either_order(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    first = bench_folder(tmp_path / "a", [1e-15] * 4)
    write_loop(first / "noise_loop_0", one_pole(50e-9, 20e6))
    second = bench_folder(tmp_path / "b", [1e-15] * 4)
    write_loop(second / "noise_loop_2", one_pole(50e-9, 20e6))
    loud_first = noise.fold(first, 27.0)["broadband_mv"]
    loud_second = noise.fold(second, 27.0)["broadband_mv"]
    assert loud_first == pytest.approx(loud_second)
    assert loud_first == pytest.approx(1e3 * noise.TRANSFER * one_pole_sampled(50e-9, 20e6, 1.1e-6), rel=0.01)


def test_missing_or_garbled_loop_spectrum_fails(tmp_path):
    folder = bench_folder(tmp_path, [1e-15] * 4)
    (folder / "noise_loop_1").unlink()
    with pytest.raises(MeasureError):
        noise.fold(folder, 27.0)
    folder = bench_folder(tmp_path, [1e-15] * 4)
    (folder / "noise_loop_1").write_text("frequency density\n1 nan\n")
    with pytest.raises(MeasureError):
        noise.fold(folder, 27.0)


# pre and post groups by the extraction's nets

def groups_of(text):
    devices, _ = noise.subckt_devices(text)
    return noise.pre_groups(devices)


def test_pre_groups_of_the_extraction_names():
    groups, gates = groups_of(CORE)
    names = {group: sorted(d.name for d in members) for group, members in groups.items()}
    assert names == {
        "chopper 1": ["Xm11", "Xm24", "Xm8", "Xm9"],
        "input pair": ["Xm0", "Xm7"],
        "folding sinks": ["Xm5", "Xm6"],
        "sink degeneration": ["X144", "X205"],
        "chopper 2": ["Xm21", "Xm25", "Xm32", "Xm34"],
    }
    assert gates == {"xota_ga", "xota_gb"}


def test_run_log_lists_every_noisy_device_once():
    devices, _ = noise.subckt_devices(CORE)
    groups, _ = noise.pre_groups(devices)
    lines = noise.group_report(devices, groups)
    pre = [line for line in lines if line.startswith("noise: pre, ")]
    post = [line.split()[2] for line in lines if line.startswith("noise: post: ")]
    assert len(pre) == 14
    assert sorted(post) == ["X21", "Xm1", "Xm10", "Xm2", "Xm22", "Xm30"]
    assert not any("X25 " in line for line in lines)


def test_contribution_names_follow_the_kit_subcircuits():
    transistor = noise.Device("Xm8", ("xota_ga", "chopb", "sense", "vss"), "sg13_lv_nmos")
    resistor = noise.Device("X205", ("xota_sa", "vss", "vss"), "rhigh")
    assert noise.contribution(transistor) == "onoise_n.xcore.xm8.nsg13_lv_nmos"
    assert noise.contribution(resistor) == "onoise_n.xcore.x205.nr1"


def test_pair_gate_wire_leaves_out_a_net_to_itself():
    _, capacitors = noise.subckt_devices(CORE)
    assert noise.wire_farad(capacitors, "xota_ga") == pytest.approx(4e-14)
    assert noise.wire_farad(capacitors, "xota_gb") == pytest.approx(1.4e-14)


def test_spectra_deck_sums_every_pre_device_and_both_gates():
    devices, capacitors = noise.subckt_devices(CORE)
    groups, gates = noise.pre_groups(devices)
    deck = noise.spectra_deck("header.spice", "cells.spice", groups, gates, capacitors)
    assert deck.startswith("* vencol readout noise")
    assert deck.count("let pre = ") == 14
    assert "onoise_n.xcore.x144.nr1^2" in deck
    assert "$PRE_SUM" not in deck and "$GATE_SIDES" not in deck
    assert "let gate_a = @n.xcore.xm0.nsg13_lv_pmos[cgg] + 4.000000e-14" in deck
    assert "let gate_b = @n.xcore.xm7.nsg13_lv_pmos[cgg] + 1.400000e-14" in deck


@pytest.mark.parametrize("change", [
    # one side of the pair drawn as two devices that were not merged
    ("Xm0 xota_fa", "Xm40 xota_fa xota_ga xota_tail xota_tail sg13_lv_pmos w=1u l=1u\nXm0 xota_fa"),
    # a chopper 2 switch missing
    ("Xm25 xota_fb chop xota_ca vss sg13_lv_nmos w=8e-06 l=1.3e-07 ng=1 pre_layout=0\n", ""),
    # a sink without its degeneration
    ("X205 xota_sa vss vss rhigh l=4.3u w=4u b=0\n", ""),
    # another device on a fold node
    ("Xm22 cds", "Xm41 xota_fa xota_vbo vss vss sg13_lv_nmos w=1u l=1u\nXm22 cds"),
    # both switches of one gate net on the same chop phase
    ("Xm11 xota_ga chop vref", "Xm11 xota_ga chopb vref"),
    # a chopper 1 switch on the wrong gate net
    ("Xm24 xota_gb chopb vref", "Xm24 xota_ga chopb vref"),
])
def test_a_group_that_differs_from_the_drawn_core_fails(change):
    old, new = change
    assert old in CORE
    with pytest.raises(MeasureError):
        groups_of(CORE.replace(old, new, 1))


def test_netlist_without_one_flat_core_fails():
    with pytest.raises(MeasureError):
        groups_of(CORE.replace(".subckt core", ".subckt other"))
    with pytest.raises(MeasureError):
        groups_of(CORE + "\n" + CORE)
    with pytest.raises(MeasureError):
        noise.subckt_devices(CORE.replace(".ends core", ""))
    # the schematic's core holds the ota as one instance, so no group is found
    schematic = (Path(__file__).parent.parent / "circuits" / "core.spice").read_text()
    with pytest.raises(MeasureError, match="chopper 1 holds 0"):
        groups_of(schematic)
    with pytest.raises(MeasureError):
        noise.subckt_devices(CORE.replace("Cw0 xota_ga xota_tail 3e-14", "Cw0 xota_ga xota_tail three"))


def test_transistor_line_with_a_terminal_missing_fails():
    with pytest.raises(MeasureError, match="terminals"):
        noise.subckt_devices(CORE.replace("Xm5 xota_sa xota_vbn xota_fa vss", "Xm5 xota_sa xota_vbn xota_fa"))


def test_operating_point_from_the_transient_fallback_voids_the_run():
    assert noise.deck_faults((CASES / "noise_transient_op.log").read_text()) == ["Note: Transient op started"]
    assert noise.deck_faults((CASES / "noise_source_stepping.log").read_text()) == []
    assert noise.deck_faults("Error: no such vector onoise_n.xcore.xm8.nsg13_lv_nmos\n")
