"""Datasheet curves from a signoff run."""

import glob
import math
import re
import sys
from pathlib import Path

import numpy as np

from vencol import measure, post
from vencol.measure import MeasureError
from vencol.reads import read_log

CORNERS = (("tt", 27.0), ("ss_cold", -20.0), ("ff_hot", 85.0))
SPEC = Path("build/signoff/vencol/spec")
DPI = 80

# trim dac and bolometer bias
TRIM_CODES = 63
TRIM_CORNER = "tt"

# noise terms that the noise bench's post script prints, in mV rms at out
NOISE_TERMS = (
    ("ota_chopped_mv", "OTA chopped"),
    ("ota_unchopped_mv", "OTA unchopped"),
    ("chopper_gate_mv", "chopper gates"),
    ("broadband_mv", "broadband"),
    ("ktc_mv", "kT/C"),
    ("buffer_mv", "buffer"),
    ("dac_p0_mv", "DAC at 0"),
    ("dac_p8_mv", "DAC at +8"),
    ("dac_p63_mv", "DAC at +63"),
    ("dac_m63_mv", "DAC at -63"),
    ("total_p0_mv", "total at 0"),
    ("total_p8_mv", "total at +8"),
    ("total_p63_mv", "total at +63"),
    ("total_m63_mv", "total at -63"),
)
NOISE_LIMIT_MV = 1.0
FIGURE_LINE = re.compile(r"^(?P<name>[a-z][a-z0-9_]*)\s*=\s*(?P<value>\S+)$")

# loop gains that benches/ota_loop.sp writes, magnitude in dB and phase in degrees
LOOP_COLUMNS = ("frequency", "ginta", "pinta", "gintb", "pintb", "grsta", "prsta", "grstb", "prstb")
LOOPS = (("int", "a", "integrating, chop A", "C0", "-"), ("int", "b", "integrating, chop B", "C0", "--"),
         ("rst", "a", "in reset, chop A", "C1", "-"), ("rst", "b", "in reset, chop B", "C1", "--"))


def _pyplot():
    # Import matplotlib only to draw, because CI tests this module without it.
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def _read_text(path):
    try:
        return Path(path).read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise MeasureError(f"no file at {path}") from None


def core_netlist(folder):
    """Whether a bench folder simulated the drawn core's extraction or its schematic."""
    text = _read_text(Path(folder) / "cells.spice")
    return "extracted core" if "* core, extracted" in text else "core schematic"


def bench_records(bench, corner, spec=SPEC):
    records, trim = read_log(Path(spec) / bench / corner / "reads.log")
    if trim is None:
        raise MeasureError(f"{bench} {corner}: no trim result in the reads")
    records = records[trim["after"]:]
    if not records:
        raise MeasureError(f"{bench} {corner}: no reads after the trim search")
    return records


# trim range

def bolometer_current(temp_c):
    """Current of one bench bolometer at its 0.3 V bias, amperes."""
    return post.PIXEL_BIAS / measure.bolometer_ohm(temp_c)


def trim_spread_pct(lsb_na, temp_c, offset_mv=0.0, codes=TRIM_CODES):
    """Pixel-to-blind spread that the trim dac can cancel, per cent of one bolometer's current.

    offset_mv is the column's input offset before trim. The two bolometers'
    conductance turns it into a current that the dac must cancel first.
    """
    if lsb_na <= 0:
        raise MeasureError(f"trim: dac step of {lsb_na} nA")
    span = codes * lsb_na * 1e-9
    offset = 2.0 * abs(offset_mv) * 1e-3 / measure.bolometer_ohm(temp_c)
    if offset >= span:
        raise MeasureError(f"trim: an offset of {offset_mv} mV takes the whole dac range")
    return 100.0 * (span - offset) / bolometer_current(temp_c)


def log_figure(path, name):
    """The one 'name = value' line of a figure in a bench log."""
    found = []
    for line in _read_text(path).splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match["name"] == name:
            found.append(match["value"])
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} lines of {name}, one expected")
    return measure.finite_number(found[0], f"{path}: {name}")


def trim_offset_mv(spec=SPEC, corner=TRIM_CORNER):
    """Largest magnitude of the input offset before trim, mean -/+ 3 sigma over the trim samples."""
    logs = sorted(glob.glob(str(Path(spec) / "trim" / f"{corner}_sample_*" / "reads.log")))
    if len(logs) < 2:
        raise MeasureError(f"trim: {len(logs)} mismatch samples at {corner} in {spec}")
    temp = dict(CORNERS)[corner]
    offsets = np.array([post.trim_figures(log, temp)["vos_input_mv"] for log in logs])
    mean, sigma = offsets.mean(), offsets.std(ddof=1)
    return max(abs(mean - 3 * sigma), abs(mean + 3 * sigma))


def trim_rows(spec=SPEC):
    offset = trim_offset_mv(spec)
    rows = []
    for corner, temp in CORNERS:
        lsb = log_figure(Path(spec) / "dac" / corner / "run.log", "lsb_na")
        rows.append({
            "corner": corner,
            "temp_c": temp,
            "lsb_na": lsb,
            "span_na": TRIM_CODES * lsb,
            "bolometer_ua": 1e6 * bolometer_current(temp),
            "offset_na": 2e6 * offset / measure.bolometer_ohm(temp),
            "spread_pct": trim_spread_pct(lsb, temp, offset),
        })
    return offset, rows


def print_trim_table(spec=SPEC):
    offset, rows = trim_rows(spec)
    print(f"trim: offset before trim {offset:.3g} mV (trim bench, {TRIM_CORNER}), dac step from the dac bench")
    print("| temperature | corner | LSB (nA) | 63 LSB (nA) | bolometer current (uA)"
          " | offset before trim (nA) | spread (%) |")
    print("|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['temp_c']:.0f} C | {row['corner']} | {row['lsb_na']:.1f} | {row['span_na']:.0f}"
              f" | {row['bolometer_ua']:.2f} | {row['offset_na']:.0f} | {row['spread_pct']:.2f} |")
    return rows


# noise terms

def noise_terms(path):
    """Noise terms from the noise bench's log.

    Lines that begin with "noise:" report the bench's progress; every other
    line must be 'name = number'.
    """
    figures = {}
    for line in _read_text(path).splitlines():
        line = line.strip()
        if not line or line.startswith("noise:"):
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise MeasureError(f"{path}: garbled line {line!r}")
        if match["name"] in figures:
            raise MeasureError(f"{path}: {match['name']} printed twice")
        figures[match["name"]] = measure.finite_number(match["value"], f"{path}: {match['name']}")
    missing = [name for name, _ in NOISE_TERMS if name not in figures]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return {name: figures[name] for name, _ in NOISE_TERMS}


def plot_noise(path, spec=SPEC):
    terms = {corner: noise_terms(Path(spec) / "noise" / corner / "command.log") for corner, _ in CORNERS}
    plt = _pyplot()
    figure, axis = plt.subplots(figsize=(7.5, 4.5))
    width = 0.8 / len(CORNERS)
    positions = np.arange(len(NOISE_TERMS))
    for index, (corner, _) in enumerate(CORNERS):
        axis.bar(positions + (index - 1) * width, [terms[corner][name] for name, _ in NOISE_TERMS],
                 width, label=corner)
    axis.axhline(NOISE_LIMIT_MV, color="0.3", linestyle="--", linewidth=1)
    axis.set_xticks(positions)
    axis.set_xticklabels([label for _, label in NOISE_TERMS], fontsize=8, rotation=40, ha="right")
    axis.set_ylabel("mV rms at out")
    axis.set_title("readout noise by term and trim code, estimate\nnoise bench, extracted core", fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(True, axis="y")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# ota loop gain

def read_loop_gain(path):
    """The loop gains that ota_loop writes, as a dict of columns."""
    lines = _read_text(path).splitlines()
    if not lines or tuple(lines[0].split()) != LOOP_COLUMNS:
        raise MeasureError(f"{path}: the header is not {' '.join(LOOP_COLUMNS)}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[1] != len(LOOP_COLUMNS) or data.shape[0] < 10:
        raise MeasureError(f"{path}: too few points or columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: not a rising frequency sweep of finite numbers")
    return dict(zip(LOOP_COLUMNS, data.T))


def upper_crossing(frequency, gain_db, phase_deg):
    """Frequency and phase margin where the loop gain last falls through 0 dB."""
    falls = np.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    if not falls.size:
        raise MeasureError("the loop gain never falls through 0 dB")
    last = falls[-1]
    share = gain_db[last] / (gain_db[last] - gain_db[last + 1])
    crossing = math.exp(math.log(frequency[last])
                        + share * (math.log(frequency[last + 1]) - math.log(frequency[last])))
    phase = phase_deg[last] + share * (phase_deg[last + 1] - phase_deg[last])
    return crossing, (180.0 + phase) % 360.0


def plot_loop(path, spec=SPEC, corner="tt"):
    folder = Path(spec) / "ota_loop" / corner
    loops = read_loop_gain(folder / "loop_gain")
    netlist = core_netlist(folder)
    plt = _pyplot()
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for mode, state, label, colour, style in LOOPS:
        gain, angle = loops[f"g{mode}{state}"], loops[f"p{mode}{state}"]
        crossing, margin = upper_crossing(loops["frequency"], gain, angle)
        magnitude.semilogx(loops["frequency"], gain, style, color=colour, label=f"{label}, {margin:.1f} deg")
        phase.semilogx(loops["frequency"], angle, style, color=colour)
        magnitude.plot(crossing, 0, "k.")
    magnitude.axhline(0, color="0.3", linewidth=1)
    phase.axhline(-180, color="0.3", linewidth=1)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.legend(fontsize=7, title="phase margin at the upper crossing", title_fontsize=7, loc="lower left")
    magnitude.grid(True)
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylabel("phase (deg)")
    phase.grid(True)
    figure.suptitle(f"OTA loop gain, ota_loop bench, {corner}, {netlist}", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# transfer and wake

def plot_ramp(path, spec=SPEC):
    series = []
    for corner, temp in CORNERS:
        records = bench_records("ramp", corner, spec)
        current = np.array([post.PIXEL_BIAS * post.pixel_conductance(temp) * r["dg"] for r in records])
        out = np.array([r["out"] for r in records])
        zero = out[np.argmin(np.abs(current))]
        keep = np.abs(out - zero) <= 0.15
        if np.count_nonzero(keep) < 3:
            raise MeasureError(f"ramp {corner}: fewer than 3 reads within full scale")
        series.append((corner, current, out, keep))
    netlist = core_netlist(Path(spec) / "ramp" / CORNERS[0][0])
    plt = _pyplot()
    figure, (transfer, residual) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner, current, out, keep in series:
        slope, offset = np.polyfit(current[keep], out[keep], 1)
        transfer.plot(current * 1e9, out * 1e3, "o-", markersize=3, label=corner)
        residual.plot(current[keep] * 1e9, (out[keep] - slope * current[keep] - offset) * 1e3,
                      "o-", markersize=3, label=corner)
    transfer.set_ylabel("out - vclamp (mV)")
    transfer.legend()
    transfer.grid(True)
    residual.set_xlabel("difference current (nA)")
    residual.set_ylabel("deviation from fit (mV)")
    residual.grid(True)
    figure.suptitle(f"CDS transfer, ramp bench, {netlist}", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_wake(path, spec=SPEC, corner="tt"):
    records = bench_records("wake", corner, spec)
    curves = []
    for code in sorted({r["code"] for r in records}):
        # the sweep shares the settled read's pixel step; other steps only walked the pixel
        settled = [r for r in records if r["code"] == code and r["twake"] == post.SETTLED_WAKE]
        if not settled:
            raise MeasureError(f"wake {corner}: code {code:+.0f} lacks its settled read")
        group = sorted((r for r in records if r["code"] == code and r["dg"] == settled[-1]["dg"]
                        and 5 <= r["twake"] <= 30), key=lambda r: r["twake"])
        if len(group) < 2:
            raise MeasureError(f"wake {corner}: code {code:+.0f} lacks its sweep")
        curves.append((code, group, settled[-1]["out"]))
    netlist = core_netlist(Path(spec) / "wake" / corner)
    plt = _pyplot()
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for code, group, reference in curves:
        axis.plot([r["twake"] * 0.1 for r in group],
                  [(r["out"] - reference) * 1e3 for r in group], "o-", label=f"code {code:+.0f}")
    axis.axhspan(-1, 1, color="0.9")
    axis.set_xlabel("wake (us)")
    axis.set_ylabel("read - settled read (mV)")
    axis.set_title(f"wake bench, {corner}, {netlist}", fontsize=10)
    axis.legend()
    axis.grid(True)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def main(argv):
    spec = Path(argv[1]) if len(argv) > 1 else SPEC
    if not spec.is_dir():
        print(f"plots: no spec folder at {spec}", file=sys.stderr)
        return 1
    steps = (
        ("ramp", lambda: plot_ramp("doc/ramp.png", spec)),
        ("wake", lambda: plot_wake("doc/wake.png", spec)),
        ("noise", lambda: plot_noise("doc/noise.png", spec)),
        ("ota loop", lambda: plot_loop("doc/ota_loop.png", spec)),
        ("trim range", lambda: print_trim_table(spec)),
    )
    for name, step in steps:
        print(f"plots: {name}", flush=True)
        try:
            step()
        except MeasureError as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
