"""Readout noise at the CDS output, folded from .noise spectra of the blocks."""

import math
import os
import re
import sys

import numpy as np

from vencol import measure
from vencol.measure import MeasureError

TINT = 4e-6
TINT_CYCLES = 40
CYCLE = 100e-9
CINT = 2e-12
CC = 1e-12
CH = 0.25e-12
CP = 0.08e-12
TRANSFER = CC / (CC + CH + CP)
# integrate-mode feedback factor and ota unity-gain frequency, for the broadband term
FEEDBACK = 0.15
UNITY_HZ = 160e6
WHITE_HZ = 10e6
OTA_LEVELS = 3
CHOP_STATES = ("a", "b")
DAC_CODES = 4

DAC_LINE = re.compile(r"^dac: code (?P<code>\S+) current (?P<current>\S+)\s*$")
GATE_LINE = re.compile(r"^ota: gate_farad (?P<farad>\S+)\s*$")


def read_spectrum(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"noise spectrum {path}: {error}") from None
    if data.shape[1] < 2 or data.shape[0] < 10:
        raise MeasureError(f"noise spectrum {path}: too few points or columns")
    return data[:, 0], data[:, 1]


def dac_codes(log_text):
    codes = []
    for line in log_text.splitlines():
        line = line.strip()
        if line.startswith("dac:"):
            match = DAC_LINE.match(line)
            if not match:
                raise MeasureError(f"garbled dac line: {line!r}")
            try:
                codes.append(float(match["code"]))
            except ValueError:
                raise MeasureError(f"garbled dac line: {line!r}") from None
    if len(codes) != DAC_CODES:
        raise MeasureError(f"{len(codes)} dac codes in the log, {DAC_CODES} expected")
    return codes


def gate_farad(log_text):
    """Gate capacitance of one side of the input pair, as the bench printed it."""
    found = [GATE_LINE.match(line.strip()) for line in log_text.splitlines()
             if line.strip().startswith("ota: gate_farad")]
    if len(found) != 1 or found[0] is None:
        raise MeasureError("the log holds no single 'ota: gate_farad' line")
    try:
        value = float(found[0]["farad"])
    except ValueError:
        raise MeasureError(f"garbled gate capacitance: {found[0]['farad']!r}") from None
    if not 0 < value < 1e-9:
        raise MeasureError(f"gate capacitance out of range: {value!r}")
    return value


def chopper_charge_rms(gate, temp_c, tint_cycles=TINT_CYCLES):
    """Charge noise that chopper 1 moves onto col, coulombs rms over a read.

    Every toggle takes one side's gate off col with a kT/C sample of it and
    brings the other side's gate on with its sample from vref.
    """
    signs = measure.chop_signs(tint_cycles)
    toggles = int(np.count_nonzero(np.diff(signs)))
    return math.sqrt(toggles * 2.0 * measure.BOLTZMANN * (temp_c + measure.CELSIUS) * gate)


def ota_terms(folder, conductance, tint_cycles=TINT_CYCLES):
    """The ota's chopped and unchopped terms at out, the worst of its levels and states."""
    signs = measure.chop_signs(tint_cycles)
    weight = TRANSFER * conductance / CINT
    tint = tint_cycles * CYCLE
    chopped, unchopped, white = 0.0, 0.0, None
    for level in range(OTA_LEVELS):
        for state in CHOP_STATES:
            freq, pre = read_spectrum(os.path.join(folder, f"noise_ota_{state}_{level}_pre"))
            post_freq, post = read_spectrum(os.path.join(folder, f"noise_ota_{state}_{level}_post"))
            if post_freq.shape != freq.shape or np.any(post_freq != freq):
                raise MeasureError(f"noise: pre and post spectra of {state} {level} differ in frequency")
            chopped = max(chopped, measure.folded_integrator_rms(
                freq, pre, weight, tint, signs=signs, cycle=CYCLE))
            unchopped = max(unchopped, measure.folded_integrator_rms(freq, post, weight, tint))
            if level == 1 and state == "a":
                white = float(np.interp(WHITE_HZ, freq, np.hypot(pre, post)))
    return chopped, unchopped, white


def fold(folder, temp_c):
    conductance = 2.0 / measure.bolometer_ohm(temp_c)
    try:
        with open(os.path.join(folder, "run.log"), encoding="utf-8", errors="replace") as handle:
            log_text = handle.read()
    except FileNotFoundError:
        raise MeasureError("no run log") from None
    chopped, unchopped, white = ota_terms(folder, conductance)

    # chopper 1 moving the pair's gates between col and vref
    switched = TRANSFER / CINT * chopper_charge_rms(gate_farad(log_text), temp_c)

    # broadband ota noise at vo, sampled when the clamp opens and read live after reset
    vo_rms = white / FEEDBACK * math.sqrt(math.pi / 2 * FEEDBACK * UNITY_HZ)
    broadband = math.sqrt(2.0) * TRANSFER * vo_rms
    reset = TRANSFER * measure.ktc_rms(CINT, temp_c)
    clamp = measure.ktc_rms(CC + CH + CP, temp_c)
    freq, density = read_spectrum(os.path.join(folder, "noise_buffer"))
    buffer = measure.band_rms(freq, density)

    codes = dac_codes(log_text)
    figures = {
        "ota_chopped_mv": 1e3 * chopped,
        "ota_unchopped_mv": 1e3 * unchopped,
        "chopper_gate_mv": 1e3 * switched,
        "white_nv": 1e9 * white,
        "broadband_mv": 1e3 * broadband,
        "ktc_mv": 1e3 * math.hypot(reset, clamp),
        "buffer_mv": 1e3 * buffer,
    }
    totals = {}
    for index, code in enumerate(codes):
        freq, density = read_spectrum(os.path.join(folder, f"noise_dac_{index}"))
        dac = measure.current_to_out_rms(freq, density, CINT, TRANSFER, TINT)
        total = measure.quadrature(chopped, unchopped, switched, dac, broadband, reset, clamp, buffer)
        label = f"{int(code):+d}".replace("+", "p").replace("-", "m")
        figures[f"dac_{label}_mv"] = 1e3 * dac
        figures[f"total_{label}_mv"] = 1e3 * total
        totals[code] = total
    if 0 not in totals or 8 not in totals:
        raise MeasureError("the dac was not folded at codes 0 and 8")
    figures["cds_rms_mv"] = 1e3 * max(totals[0], totals[8])
    figures["cds_rms_full_mv"] = 1e3 * max(totals.values())
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = fold(folder, float(os.environ["SIGNOFF_TEMP"]))
        measure.print_figures(figures)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
