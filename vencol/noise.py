"""Readout noise at the CDS output, folded from .noise spectra of the blocks."""

import math
import os
import re
import sys

import numpy as np

from vencol import measure
from vencol.measure import MeasureError

TINT = 4e-6
CINT = 2e-12
CC = 1e-12
CH = 0.25e-12
CP = 0.08e-12
TRANSFER = CC / (CC + CH + CP)
# integrate-mode feedback factor with the 8 pF ballast, and ota unity-gain frequency,
# for the broadband term
FEEDBACK = 0.15
UNITY_HZ = 160e6
WHITE_HZ = 10e6
OTA_LEVELS = 3
DAC_CODES = 4

DAC_LINE = re.compile(r"^dac: code (?P<code>\S+) current (?P<current>\S+)\s*$")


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


def fold(folder, temp_c):
    conductance = 2.0 / measure.bolometer_ohm(temp_c)
    ota_terms = []
    white = None
    for index in range(OTA_LEVELS):
        freq, density = read_spectrum(os.path.join(folder, f"noise_ota_{index}"))
        ota_terms.append(measure.otavoltage_to_out_rms(
            freq, density, conductance, CINT, TRANSFER, TINT))
        if index == 1:
            white = float(np.interp(WHITE_HZ, freq, density))
    ota = max(ota_terms)

    # broadband ota noise at vo, sampled when the clamp opens and read live after reset
    vo_rms = white / FEEDBACK * math.sqrt(math.pi / 2 * FEEDBACK * UNITY_HZ)
    broadband = math.sqrt(2.0) * TRANSFER * vo_rms
    reset = TRANSFER * measure.ktc_rms(CINT, temp_c)
    clamp = measure.ktc_rms(CC + CH + CP, temp_c)
    freq, density = read_spectrum(os.path.join(folder, "noise_buffer"))
    buffer = measure.band_rms(freq, density)

    try:
        with open(os.path.join(folder, "run.log"), encoding="utf-8", errors="replace") as handle:
            codes = dac_codes(handle.read())
    except FileNotFoundError:
        raise MeasureError("no run log") from None
    figures = {
        "ota_mv": 1e3 * ota,
        "broadband_mv": 1e3 * broadband,
        "ktc_mv": 1e3 * math.hypot(reset, clamp),
        "buffer_mv": 1e3 * buffer,
    }
    totals = {}
    for index, code in enumerate(codes):
        freq, density = read_spectrum(os.path.join(folder, f"noise_dac_{index}"))
        dac = measure.current_to_out_rms(freq, density, CINT, TRANSFER, TINT)
        total = measure.quadrature(ota, dac, broadband, reset, clamp, buffer)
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
    except (MeasureError, KeyError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
