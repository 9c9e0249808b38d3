"""Real-number model of the column against its transistors."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from vencol import bench, measure, post
from vencol.measure import MeasureError
from vencol.reads import parse_record

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "vencol_column.sv"
TESTBENCH = ROOT / "model" / "vencol_model_tb.sv"
SEQUENCER_SOURCE = ROOT / "rtl" / "vencol_seq.sv"
COLUMN = ROOT / "circuits" / "column.spice"
# ideal output levels of the ramp reads, volts
RAMP = (-0.12, -0.09, -0.06, -0.03, 0.0, 0.03, 0.06, 0.09, 0.12)
# The zero read at tt moved by 0.20 mV from reltol 1e-4 to 5e-5, by 0.13 mV from
# 5e-5 to 2.5e-5 and by 0.01 mV from 2.5e-5 to 1.25e-5, so the ramp reads at 2.5e-5.
RAMP_RELTOL = "2.5e-5"
# bench bolometers and references, as in the read fixture
PIXEL_SOURCE = 0.75
BLIND_SOURCE = 0.15
VREF = 0.45
VCLAMP = 0.33
BOLOMETER_OHM = 20e3
TCR = -0.02
G_THERMAL = 1e-7
C_THERMAL = 1e-9
# the model's time step
STEP_NS = 1.0
DRAWN_CINT = 2e-12
DRAWN_CC = 1e-12
DRAWN_CH = 0.25e-12
CURVE_POINTS = 9
# cds levels of the buffer and divider, at least
CDS_POINTS = 9
DECKS = ("model_col", "model_chop", "model_switch", "model_wake")


def parse_block_log(text):
    """Block records of the model's decks, as lists of dicts by kind.

    A line that starts with "model:" and does not parse fails.
    """
    kinds = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("model:"):
            continue
        words = line.split()[1:]
        if len(words) < 3 or len(words) % 2 != 1:
            raise MeasureError(f"garbled block record: {line!r}")
        kind = words[0]
        fields = dict(zip(words[1::2], words[2::2]))
        if len(fields) != (len(words) - 1) // 2:
            raise MeasureError(f"repeated field in a block record: {line!r}")
        kinds.setdefault(kind, []).append({key: measure.finite_number(value, f"block record {line!r}")
                                                for key, value in fields.items()})
    return kinds


def one_field(records, kind, key):
    values = [record[key] for record in records.get(kind, []) if key in record]
    if len(values) != 1:
        raise MeasureError(f"block records: {len(values)} values of {kind}.{key}, one expected")
    return values[0]


def need(records, kind, count, keys, at_least=False):
    rows = records.get(kind, [])
    if len(rows) < count if at_least else len(rows) != count:
        raise MeasureError(f"block records: {len(rows)} {kind} records, {count} expected")
    for row in rows:
        missing = [key for key in keys if key not in row]
        if missing:
            raise MeasureError(f"block records: {kind} record lacks {', '.join(missing)}")
    return rows


def ota_gain_min_db(slopes):
    """Smallest gain of the OTA's curve, in dB; a curve with no slope fails."""
    if not slopes or min(slopes) <= 0:
        raise MeasureError("model: the OTA's gain curve gives no slope")
    return 20.0 * math.log10(min(slopes))


def bolometer_siemens(temp_c):
    return 1.0 / measure.bolometer_ohm(temp_c)


def column_params(records, temp_c, codes):
    """Model parameters from the column's operating points and transfers."""
    params = {"temp_c": temp_c, "bolometer_ohm": BOLOMETER_OHM, "tcr": TCR,
              "g_thermal": G_THERMAL, "c_thermal": C_THERMAL, "vref": VREF, "vclamp": VCLAMP,
              "pixel_bias": PIXEL_SOURCE - VREF, "blind_bias": VREF - BLIND_SOURCE,
              "step_ns": STEP_NS}

    # input error over vo in each chop state
    curve = need(records, "curve", 2 * CURVE_POINTS, ("state", "vo", "error", "into"))
    states = {0: [], 1: []}
    for row in curve:
        if row["state"] not in states:
            raise MeasureError(f"block records: chop state {row['state']} in the curve")
        states[int(row["state"])].append(row)
    for state, rows in states.items():
        if len(rows) != CURVE_POINTS:
            raise MeasureError(f"block records: {len(rows)} curve points in chop state {state}")
        rows.sort(key=lambda row: row["vo"])
    for index, (a, b) in enumerate(zip(states[0], states[1])):
        params[f"curve_vo_{index}"] = 0.5 * (a["vo"] + b["vo"])
        params[f"curve_err_a_{index}"] = a["error"]
        params[f"curve_err_b_{index}"] = b["error"]

    # pixel and blind branches in series with their row gates, and the dac by code
    siemens = bolometer_siemens(temp_c)
    rows = need(records, "dac", len(codes), ("code", "error", "into", "pixel", "blind", "off"))
    biases = need(records, "bias", len(codes), ("code", "pixel_drop", "blind_drop"))
    by_code = {}
    for row, bias in zip(rows, biases):
        code = int(row["code"])
        if code in by_code or code != int(bias["code"]):
            raise MeasureError(f"block records: code {code} repeated or out of step")
        by_code[code] = (row, bias)
    if sorted(by_code) != sorted(codes):
        raise MeasureError(f"block records: codes {sorted(by_code)}, {sorted(codes)} expected")
    row, bias = by_code[0]
    if row["pixel"] <= 0 or row["blind"] <= 0:
        raise MeasureError("block records: a bolometer carries no current")
    params["pixel_series_ohm"] = bias["pixel_drop"] / row["pixel"] - 1.0 / siemens
    params["blind_series_ohm"] = bias["blind_drop"] / row["blind"] - 1.0 / siemens
    params["col_rest_a"] = row["off"]
    for code, (row, _) in by_code.items():
        dac = row["into"] - row["pixel"] + row["blind"] - row["off"]
        params[f"dac_{'m' if code < 0 else 'p'}{abs(code)}"] = dac

    # Cint and G / wu from the 100 kHz transfer at the bolometers' conductance and at half of it
    transfer = need(records, "transfer", 2, ("scale", "farad", "loss"))
    farad = {row["scale"]: row["farad"] for row in transfer}
    if sorted(farad) != [0.5, 1.0]:
        raise MeasureError("block records: the transfer lacks a conductance scale")

    def branches(scale):
        return (1.0 / (1.0 / (scale * siemens) + params["pixel_series_ohm"])
                + 1.0 / (1.0 / (scale * siemens) + params["blind_series_ohm"]))

    added = farad[1.0] - farad[0.5]
    if added <= 0:
        raise MeasureError(f"block records: the bolometers lower the integrator's capacitance ({added:.3g} F)")
    wu = (branches(1.0) - branches(0.5)) / added

    # col's own conductance and capacitance, vo forced and the bolometers off
    rest_s = one_field(records, "col_low", "siemens")
    loaded = one_field(records, "col_high", "farad")
    if rest_s < 0:
        raise MeasureError(f"block records: col conducts {rest_s:.3g} S besides the bolometers")
    cint = farad[1.0] - (branches(1.0) + rest_s) / wu
    if cint <= 0:
        raise MeasureError(f"block records: integrator capacitance {cint:.4g} F")
    if loaded <= cint:
        raise MeasureError(f"block records: col's load {loaded:.4g} F is no more than Cint {cint:.4g} F")
    params["cint"] = cint
    params["wu"] = wu
    params["col_rest_s"] = rest_s
    params["col_cap"] = loaded - cint

    # cds divider and buffer
    cds = need(records, "cds", CDS_POINTS, ("level", "output", "leak"), at_least=True)
    cds.sort(key=lambda row: row["level"])
    divider = need(records, "divider", 1, ("level", "ratio"))[0]
    if abs(divider["level"]) > 1e-3:
        raise MeasureError(f"block records: cds divider taken {1e3 * divider['level']:.3g} mV from vclamp")
    k = divider["ratio"]
    if not 0 < k < 1:
        raise MeasureError(f"block records: cds divider {k:.4g} out of range")
    scale = cint / DRAWN_CINT
    params["cc"] = DRAWN_CC * scale
    params["ch"] = DRAWN_CH * scale
    params["cp"] = params["cc"] / k - params["cc"] - params["ch"]
    # the meter feeds cds what its leakage draws, so the floating node drifts the other way
    middle = min(cds, key=lambda row: abs(row["level"]))
    params["cds_leak_a"] = -middle["leak"]
    for index, row in enumerate(cds):
        params[f"buffer_in_{index}"] = VCLAMP + row["level"]
        params[f"buffer_out_{index}"] = VCLAMP + row["output"]
    return params


def scale_reltol(text, scale):
    """The deck with every reltol it sets multiplied by scale."""
    if scale == 1:
        return text
    return re.sub(r"(?i)\breltol=([0-9.eE+-]+)", lambda found: f"reltol={float(found.group(1)) * scale:.4g}", text)


def block_deck(name, header, netlist, codes=(0,), scale=1):
    """A block deck of benches/ with the corner's header and netlist put in front."""
    template = (ROOT / "benches" / f"{name}.sp").read_text()
    title, _, body = template.partition("\n")
    body = body.replace("$CODES", " ".join(str(int(code)) for code in codes))
    body = body.replace("$ROOT", str(ROOT))
    body = scale_reltol(body, scale)
    return (f"{title}\n.include {header}\n.include {netlist}\n"
            f"{bench.Column(ROOT, header, netlist, 27).core_include()}\n"
            f".include {COLUMN}\n{body}")


def run_deck(folder, name, text, limit_s=900):
    """Runs one block deck in its own folder; returns its log, failing on any error."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    try:
        # Warnings go to stderr and would split a record line, so the two are read apart.
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, text=True,
                                errors="replace", capture_output=True, timeout=limit_s)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice ran past {limit_s} s") from None
    log.write_text(result.stdout + "\n* stderr\n" + result.stderr)
    broken = [line for line in (result.stdout + "\n" + result.stderr).splitlines()
              if re.match(r"\s*(Error|error)\b", line) or "aborted" in line
              or "no such vector" in line or re.match(r"\s*meas\S* .* failed", line)
              or "Timestep too small" in line]
    if result.returncode != 0 or broken:
        detail = broken[0].strip() if broken else f"exit {result.returncode}"
        raise MeasureError(f"{name} failed ({detail}); see {log}")
    return result.stdout


def switch_params(records, params):
    """Reset path and the reset and clamp charges from the switch transient."""
    reset = need(records, "reset", 1, ("ohm",))[0]
    switch = need(records, "switch", 1, ("reset_step", "still_step"))[0]
    clamp = need(records, "clamp", 1, ("step", "vo_step"))[0]
    if reset["ohm"] <= 0:
        raise MeasureError(f"block records: reset path of {reset['ohm']:.4g} Ohm")
    cint = params["cint"]
    # drift of vo in chop state a alone, from 150 ns to 590 ns
    rate = switch["still_step"] / 440e-9
    k = params["cc"] / (params["cc"] + params["ch"] + params["cp"])
    return {
        "rrst": reset["ohm"],
        "charge_reset": -cint * (switch["reset_step"] - rate * 50e-9),
        "charge_clamp": params["cc"] / k * (clamp["step"] - k * clamp["vo_step"]),
    }


def chop_params(records, params, code):
    """Gain and charge per toggle of the chopped integrator against state a alone.

    Each pattern's slope over the injected current gives its gain, and its
    step at no injection its drift. The ratio of the chopped slope to the
    still one is the gain the toggles keep, and what the chopped drift has
    beyond the still drift, so scaled, is the toggles' charge.
    """
    rows = need(records, "chop", 4, ("code", "toggles", "inject", "span", "step"))
    patterns = {}
    for row in rows:
        if int(row["code"]) != code:
            raise MeasureError(f"block records: chop run at code {row['code']:g}, {code} expected")
        if row["span"] <= 0:
            raise MeasureError(f"block records: chop span of {row['span']:.3g} s")
        patterns.setdefault(int(row["toggles"]), []).append(row)

    # each run's span is found from its own reset and clamp edges, and the
    # drifts compare only over one span
    spans = [row["span"] for row in rows]
    if max(spans) - min(spans) > 1e-9:
        raise MeasureError(f"block records: chop runs span {min(spans):.6g} to {max(spans):.6g} s")
    if sorted(patterns) != [0, max(patterns)] or max(patterns) <= 0:
        raise MeasureError(f"block records: chop runs with {sorted(patterns)} toggles, 0 and more expected")
    fits = {}
    for toggles, pair in patterns.items():
        if len(pair) != 2 or pair[0]["inject"] == pair[1]["inject"]:
            raise MeasureError(f"block records: the chop runs with {toggles} toggles lack two currents")
        low, high = sorted(pair, key=lambda row: row["inject"])
        slope = (high["step"] - low["step"]) / (high["inject"] - low["inject"])
        drift = low["step"] - slope * low["inject"]
        if slope >= 0:
            raise MeasureError(f"block records: vo rises with the current into col ({slope:.3g} V/A)")
        fits[toggles] = (slope, drift)
    toggles = max(fits)
    gain = fits[toggles][0] / fits[0][0]
    if not 0.9 < gain < 1.1:
        raise MeasureError(f"block records: chopped gain {gain:.4g} of the still one")
    charge = -params["cint"] * (fits[toggles][1] - gain * fits[0][1]) / toggles
    return {"chop_gain": gain, "charge_chop_ab": charge, "charge_chop_ba": charge}


def wake_params(records):
    """Time constants of the bias and the trim dac after power-down is released, and of the buffer."""
    wake = need(records, "wake", 1, ("tau_bias", "tau_dac"))[0]
    for name in ("tau_bias", "tau_dac"):
        if not 0 < wake[name] < 5e-6:
            raise MeasureError(f"block records: wake {name} of {wake[name]:.3g} s")
    buffer = need(records, "buffer", 1, ("tau", "step"))[0]
    if not 0 < buffer["tau"] < 0.5e-6:
        raise MeasureError(f"block records: buffer settles in {buffer['tau']:.3g} s")
    if not 0.009 < buffer["step"] < 0.011:
        raise MeasureError(f"block records: buffer follows a 10 mV step by {1e3 * buffer['step']:.3g} mV")
    return {"tau_bias": wake["tau_bias"], "tau_dac": wake["tau_dac"], "tau_buffer": buffer["tau"]}


def write_params(path, params, source):
    lines = [f"# vencol model parameters, written by vencol.model from {source}"]
    lines += [f"{name} {value!r}" for name, value in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def compile_model(folder):
    """Builds the model with the sequencer and its read bench in Icarus."""
    target = Path(folder) / "model_tb"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target), str(MODEL), str(TESTBENCH),
                             str(SEQUENCER_SOURCE)], text=True, capture_output=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed: {result.stderr.strip() or result.stdout.strip()}")
    return target


def run_model(folder, reads, params_path=None, period_ns=None, limit_s=1800):
    """Reads of the model, as read records in order.

    reads holds dicts with code, dg, dgb, twake and tint; a read the model
    does not print, or a line it garbles, fails.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = compile_model(folder)
    listing = folder / "model_reads.txt"
    listing.write_text("".join(
        f"{int(read.get('code', 0))} {float(read.get('dg', 0.0))!r} {float(read.get('dgb', 0.0))!r}"
        f" {int(read.get('twake', 20))} {int(read.get('tint', 40))}\n" for read in reads))
    command = ["vvp", "-n", str(program), f"+reads={listing}"]
    if params_path is not None:
        command.append(f"+params={params_path}")
    if period_ns is not None:
        command.append(f"+period_ns={period_ns:g}")
    try:
        result = subprocess.run(command, cwd=folder, text=True, capture_output=True, timeout=limit_s)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"the model ran past {limit_s} s") from None
    (folder / "model.log").write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in text or "error" in text.lower():
        raise MeasureError(f"the model failed; see {folder / 'model.log'}")
    records = [parse_record(line) for line in result.stdout.splitlines() if line.startswith("read:")]
    if len(records) != len(reads):
        raise MeasureError(f"the model printed {len(records)} reads of {len(reads)}")
    summary = [line for line in result.stdout.splitlines() if line.startswith("model: reads")]
    if len(summary) != 1:
        raise MeasureError("the model printed no summary")
    return records, summary[0]


def agreement_mv(model_reads, transistor_reads):
    """Largest |model - transistors| over reads of the same inputs, in mV."""
    if not model_reads or len(model_reads) != len(transistor_reads):
        raise MeasureError(f"agreement: {len(model_reads)} model reads against"
                           f" {len(transistor_reads)} transistor reads")
    worst = 0.0
    keys = ("code", "dg", "dgb", "twake", "tint")
    for ours, theirs in zip(model_reads, transistor_reads):
        if any(ours[key] != theirs[key] for key in keys):
            raise MeasureError(f"agreement: model read {ours} and transistor read {theirs} differ in input")
        measure._finite([ours["out"], theirs["out"]], "agreement")
        worst = max(worst, abs(ours["out"] - theirs["out"]))
    return 1e3 * worst


def ramp_gain_error_pct(reads, temp_c):
    """Gain error of a ramp's least-squares slope against the drawn transfer."""
    conductance = post.pixel_conductance(temp_c)
    currents = [post.PIXEL_BIAS * conductance * read["dg"] for read in reads]
    outputs = [read["out"] for read in reads]
    measure._finite(currents + outputs, "ramp gain")
    if len(set(currents)) < 2:
        raise MeasureError("ramp gain: fewer than two inputs")
    slope = float(np.polyfit(currents, outputs, 1)[0])
    ideal = measure.ideal_gain_v_per_a(post.TINT, post.CC, post.CH, post.CINT)
    return 100.0 * (slope / ideal - 1.0)


def zero_read_mv(reads):
    zero = [read for read in reads if read["dg"] == 0 and read["dgb"] == 0]
    if len(zero) != 1:
        raise MeasureError(f"{len(zero)} zero reads in the ramp, one expected")
    return 1e3 * zero[0]["out"]


def quiet_code(records):
    """The code of the dac records whose current into col lies nearest zero."""
    rows = need(records, "dac", 1, ("code", "into"), at_least=True)
    return int(min(rows, key=lambda row: abs(row["into"]))["code"])


def run_decks(folder, decks, limit_s=900):
    """Runs block decks two at a time, each in its own folder; returns their logs by name."""
    with ThreadPoolExecutor(2) as pool:
        logs = list(pool.map(lambda item: run_deck(folder, *item, limit_s=limit_s), decks.items()))
    return dict(zip(decks, logs))


def params_from_logs(logs, codes, code):
    """The model's parameters from the logs of the four block decks."""
    records = parse_block_log("\n".join(logs[name] for name in DECKS))
    params = column_params(records, post.corner_temp(), codes)
    params.update(switch_params(records, params))
    params.update(chop_params(records, params, code))
    params.update(wake_params(records))
    return params, records


def block_params(folder, header, netlist, codes, corner, code=None, limit_s=900):
    """Runs the block decks side by side and writes the model's parameter file.

    The chopped integrator runs at code, or else at the code that leaves col
    the least current, so that vo swings about vref as in the reads; that
    code is known only once model_col has run.
    """
    # the two longest decks first, so that the pair ends together
    decks = {"model_col": block_deck("model_col", header, netlist, codes)}
    if code is not None:
        decks["model_chop"] = block_deck("model_chop", header, netlist, (code,))
    decks["model_switch"] = block_deck("model_switch", header, netlist)
    decks["model_wake"] = block_deck("model_wake", header, netlist)
    logs = run_decks(folder, decks, limit_s)
    if code is None:
        code = quiet_code(parse_block_log(logs["model_col"]))
        decks["model_chop"] = block_deck("model_chop", header, netlist, (code,))
        logs["model_chop"] = run_deck(folder, "model_chop", decks["model_chop"], limit_s=limit_s)
    params, records = params_from_logs(logs, codes, code)
    path = write_params(Path(folder) / "model_params.txt", params,
                        f"the block decks {', '.join(DECKS)} at {corner}")
    return params, path, records, logs


def block_figures(params, records):
    """Block figures worth printing beside the agreement."""
    siemens = bolometer_siemens(params["temp_c"])
    g_col = (1.0 / (1.0 / siemens + params["pixel_series_ohm"])
             + 1.0 / (1.0 / siemens + params["blind_series_ohm"]))
    k = params["cc"] / (params["cc"] + params["ch"] + params["cp"])
    levels = [params[f"curve_vo_{index}"] for index in range(CURVE_POINTS)]
    errors = [params[f"curve_err_a_{index}"] for index in range(CURVE_POINTS)]
    slopes = [abs((levels[i + 1] - levels[i]) / (errors[i + 1] - errors[i]))
              for i in range(CURVE_POINTS - 1) if errors[i + 1] != errors[i]]
    middle = CURVE_POINTS // 2
    return {
        "cds_divider": k,
        "cint_pf": 1e12 * params["cint"],
        "hold_x_pct": 100.0 * g_col / (params["wu"] * params["cint"]),
        "ota_gain_min_db": ota_gain_min_db(slopes),
        "ota_offset_uv": 1e6 * 0.5 * (params[f"curve_err_a_{middle}"] + params[f"curve_err_b_{middle}"]),
        "reset_kohm": 1e-3 * params["rrst"],
        "chop_gain_pct": 100.0 * (params["chop_gain"] - 1.0),
        "tau_bias_us": 1e6 * params["tau_bias"],
        "tau_dac_us": 1e6 * params["tau_dac"],
    }


def trimmed_column(workers=None):
    """The corner signoff gives and its column on transistors, trimmed.

    Returns the run folder, header, netlist, corner name, the column, the
    kept code and the pixel step of one volt.
    """
    if workers:
        bench.WORKERS = workers
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "this corner")
    column = bench.Column.from_environment(RAMP_RELTOL)
    code = column.trim()
    return folder, header, netlist, corner, column, code, bench.per_volt(column.temp)


def run_agreement(workers=None):
    """The model against the transistors over the ramp, at the corner signoff gives."""
    folder, header, netlist, corner, column, code, volt = trimmed_column(workers)

    # transistors: the ramp at the kept code
    column.read_many([dict(code=code, dg=level * volt) for level in RAMP])
    column.log()
    transistors = column.records[column.search_reads:]

    # blocks at the same corner, then the model over the same inputs
    params, path, records, _ = block_params(folder, header, netlist, sorted({0, code}), corner, code)
    print(f"model: parameters in {path}", flush=True)
    ours, summary = run_model(folder / "model", transistors, path)
    for theirs, mine in zip(transistors, ours):
        print(f"model: dg {mine['dg']:+.6f} model {1e3 * mine['out']:+.3f} mV"
              f" transistors {1e3 * theirs['out']:+.3f} mV", flush=True)

    figures = {
        "agree_mv": agreement_mv(ours, transistors),
        "gain_error_pct": ramp_gain_error_pct(ours, column.temp),
        "transistor_gain_error_pct": ramp_gain_error_pct(transistors, column.temp),
        "offset_mv": zero_read_mv(ours),
        "transistor_offset_mv": zero_read_mv(transistors),
        "trim_code": float(code),
    }
    figures.update(block_figures(params, records))
    return figures


def largest_moves(base, other, count=3):
    """The parameters that moved most from base to other, by relative move."""
    moves = []
    for name, value in base.items():
        if name not in other:
            raise MeasureError(f"tolerance: {name} is missing at half tolerance")
        if other[name] != value:
            moves.append((abs(other[name] - value) / max(abs(value), 1e-300), name))
    return sorted(moves, reverse=True)[:count]


def run_tolerance(workers=None):
    """The model bench again with each block deck, and then the ramp reads, at half tolerance."""
    folder, header, netlist, corner, column, code, volt = trimmed_column(workers)

    # transistors: the ramp at the bench's tolerance and at half of it
    half = f"{0.5 * float(RAMP_RELTOL):.4g}"
    column.read_many([dict(code=code, dg=level * volt) for level in RAMP])
    column.read_many([dict(code=code, dg=level * volt, reltol=half) for level in RAMP])
    column.log()
    reads = column.records[column.search_reads:]
    transistors, transistors_half = reads[:len(RAMP)], reads[len(RAMP):]

    # block decks at their tolerance, then each alone at half of it
    codes = sorted({0, code})
    params, path, _, logs = block_params(folder, header, netlist, codes, corner, code)
    print(f"model: parameters in {path}", flush=True)
    halves = {name: block_deck(name, header, netlist, (code,) if name == "model_chop" else codes, 0.5)
              for name in DECKS}
    half_logs = run_decks(folder / "half", halves)

    # each deck's parameters and the model's reads with that deck at half tolerance
    ours, _ = run_model(folder / "model", transistors, path)
    figures = {}
    for name in DECKS:
        moved, _ = params_from_logs({**logs, name: half_logs[name]}, codes, code)
        for relative, key in largest_moves(params, moved):
            print(f"tolerance: {name} at half reltol moves {key} by {100 * relative:.3g} %"
                  f" ({params[key]:.6g} to {moved[key]:.6g})", flush=True)
        moved_path = write_params(folder / "half" / f"{name}_params.txt", moved,
                                  f"the block decks at {corner}, {name} at half its reltol")
        theirs, _ = run_model(folder / "half" / name, transistors, moved_path)
        short = name.removeprefix("model_")
        figures[f"{short}_read_move_mv"] = 1e3 * max(abs(a["out"] - b["out"]) for a, b in zip(ours, theirs))
        figures[f"{short}_param_move_pct"] = 100 * max((relative for relative, _ in largest_moves(params, moved)),
                                                       default=0.0)

    # agreement with the ramp at both tolerances
    figures["agree_mv"] = agreement_mv(ours, transistors)
    figures["agree_half_mv"] = agreement_mv(ours, transistors_half)
    figures["agree_move_mv"] = abs(figures["agree_half_mv"] - figures["agree_mv"])
    figures["read_move_mv"] = 1e3 * max(abs(a["out"] - b["out"]) for a, b in zip(transistors, transistors_half))
    for theirs, theirs_half, mine in zip(transistors, transistors_half, ours):
        print(f"tolerance: dg {mine['dg']:+.6f} model {1e3 * mine['out']:+.3f} mV transistors"
              f" {1e3 * theirs['out']:+.3f} mV at reltol {RAMP_RELTOL}, {1e3 * theirs_half['out']:+.3f} mV"
              f" at {half}", flush=True)
    figures["trim_code"] = float(code)
    return figures


def run_chunks(folder, reads, params_path, size=32):
    """Model reads in runs of at most one frame's rows, so every read has a pixel of its own."""
    levels = []
    for start in range(0, len(reads), size):
        chunk, _ = run_model(Path(folder) / f"run{start // size:03d}", reads[start:start + size],
                             params_path)
        levels += chunk
    return levels


def model_trim(folder, params_path, codes):
    """The code whose zero read on the model lies nearest zero."""
    zero = run_chunks(folder, [dict(code=0)], params_path)[0]["out"]
    guess = max(min(codes), min(max(codes), round(-zero / bench.NOMINAL_STEP)))
    near = [code for code in codes if abs(code - guess) <= 2]
    levels = run_chunks(folder, [dict(code=code) for code in near], params_path)
    best = min(levels, key=lambda read: abs(read["out"]))
    return int(best["code"]), best["out"]


def run_records(frames=2, rows=32, frame_rate=50.0):
    """Long records on the model alone: a duty-cycled frame and full linearity."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "this corner")
    temp = post.corner_temp()
    codes = list(range(-63, 64))
    # every code is its own operating point, so this deck runs for several minutes
    params, path, records, _ = block_params(folder, header, netlist, codes, corner, limit_s=3600)
    print(f"model: parameters in {path}", flush=True)
    code, zero = model_trim(folder / "trim", path, codes)
    print(f"model: trim code {code} zero read {1e3 * zero:+.3f} mV", flush=True)
    volt = bench.per_volt(temp)

    # frames at 50 Hz, each row a pixel of its own, asleep between reads
    scene = [0.12 * math.sin(2.0 * math.pi * row / rows) for row in range(rows)]
    period_ns = 1e9 / (frame_rate * rows)
    frame_reads = [dict(code=code, dg=level * volt) for _ in range(frames) for level in scene]
    levels, summary = run_model(folder / "frame", frame_reads, path, period_ns=period_ns)
    awake = re.search(r"awake_ns (\S+)", summary)
    if not awake:
        raise MeasureError(f"no awake time in the model's summary: {summary!r}")
    awake_us = float(awake.group(1)) * 1e-3 / frames
    for index, read in enumerate(levels):
        print(f"model: frame {index // rows} row {index % rows} ideal {1e3 * scene[index % rows]:+8.3f} mV"
              f" out {1e3 * read['out']:+8.3f} mV", flush=True)
    repeat = max(abs(levels[index]["out"] - levels[index - rows]["out"])
                 for index in range(rows, len(levels)))

    # input ramp over full scale at the kept code
    ramp_levels = [0.01 * step for step in range(-15, 16)]
    ramp = run_chunks(folder / "ramp", [dict(code=code, dg=level * volt) for level in ramp_levels], path)
    zero_read = [read for read in ramp if read["dg"] == 0][0]["out"]
    currents = [post.PIXEL_BIAS * post.pixel_conductance(temp) * read["dg"] for read in ramp]
    for level, read in zip(ramp_levels, ramp):
        print(f"model: ramp ideal {1e3 * level:+8.3f} mV out {1e3 * read['out']:+8.3f} mV", flush=True)

    # every code, its current offset by the pixel at the mean step so that the reads stay in range
    step_a = (params["dac_p63"] - params["dac_m63"]) / 126.0
    per_amp = 1.0 / (post.PIXEL_BIAS * post.pixel_conductance(temp))
    sweep = run_chunks(folder / "codes", [dict(code=value, dg=-(value - code) * step_a * per_amp)
                                          for value in codes], path)
    outs = np.array([read["out"] for read in sweep])
    lsb = float(np.polyfit(currents, [read["out"] for read in ramp], 1)[0]) * step_a
    residue = outs / lsb
    fit = np.polyfit(np.array(codes, dtype=float), residue, 1)
    dac_inl = float(np.max(np.abs(residue - np.polyval(fit, codes))))
    dac_dnl = float(np.max(np.abs(np.diff(residue) - fit[0])))
    for value, read in zip(codes, sweep):
        print(f"model: code {value:+d} out {1e3 * read['out']:+9.3f} mV", flush=True)

    figures = {
        "trim_code": float(code),
        "zero_mv": 1e3 * zero,
        "frame_awake_us": awake_us,
        "frame_awake_pct": 100.0 * awake_us * 1e-6 * frame_rate,
        "frame_repeat_mv": 1e3 * repeat,
        "inl_pct": measure.inl_pct(currents, [read["out"] for read in ramp], zero_read),
        "gain_error_pct": ramp_gain_error_pct([read for read in ramp
                                               if abs(read["out"] - zero_read) <= 0.15], temp),
        "code_step_mv": 1e3 * lsb,
        "dac_inl_lsb": dac_inl,
        "dac_dnl_lsb": dac_dnl,
    }
    figures.update(block_figures(params, records))
    return figures


def main(argv):
    words = list(argv[1:])
    run = run_agreement
    if words and words[0] in ("records", "tolerance"):
        run = {"records": run_records, "tolerance": run_tolerance}[words.pop(0)]
    workers = None
    if len(words) == 2 and words[0] == "--workers" and words[1].isdigit() and int(words[1]) > 0:
        workers = int(words.pop())
        words.pop()
    if words or (workers and run is run_records):
        print("usage: python3 -m vencol.model [records | [tolerance] [--workers N]]", file=sys.stderr)
        return 2
    try:
        figures = run() if run is run_records else run(workers)
        measure.print_figures(figures)
    except (MeasureError, KeyError, OSError, subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
