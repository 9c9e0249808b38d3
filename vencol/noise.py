"""Readout noise at the CDS output, folded from .noise spectra of the blocks."""

import math
import os
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from vencol import measure
from vencol.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

TINT = 4e-6
TINT_CYCLES = 40
CYCLE = 100e-9
CINT = 2e-12
CC = 1e-12
CH = 0.25e-12
CP = 0.08e-12
TRANSFER = CC / (CC + CH + CP)
WHITE_HZ = 10e6
OTA_LEVELS = 3
LOOP_LEVELS = 3
CHOP_STATES = ("a", "b")
DAC_CODES = 4
# The reset level is read during valid, 1.1 to 1.5 us after the clamp opens;
# the broadband term takes the worse of the two ends.
CDS_DELAYS = (1.1e-6, 1.5e-6)
RUN_LIMIT_S = 900

PMOS = "sg13_lv_pmos"
NMOS = "sg13_lv_nmos"
RESISTORS = ("rppd", "rhigh", "rsil")
CHOP_NETS = ("chop", "chopb")
INPUT_NETS = ("sense", "vref")
SUPPLY_NETS = ("vdd", "vss")
# the core's instance name in the decks
CORE = "xcore"
# pre groups and the count of devices each must hold in the merged extraction
PRE_GROUPS = (("chopper 1", 4), ("input pair", 2), ("folding sinks", 2),
              ("sink degeneration", 2), ("chopper 2", 4))

Device = namedtuple("Device", "name nodes model")

DAC_LINE = re.compile(r"^dac: code (?P<code>\S+) current (?P<current>\S+)\s*$")
GATE_LINE = re.compile(r"^ota: gate_farad (?P<farad>\S+)\s*$")


def subckt_devices(text, name="core"):
    """Devices and wire capacitors of one subcircuit of a netlist.

    Devices are the X lines (kit transistors, resistors and capacitors);
    capacitors are the C lines, as (net, net, farad).
    """
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    body, inside = [], False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and inside:
            raise MeasureError(f"netlist: subcircuit {name} does not end before the next one")
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if body:
                raise MeasureError(f"netlist: subcircuit {name} is defined twice")
            inside = True
        elif keyword == ".ends" and inside:
            inside = False
            body.append(None)
        elif inside:
            body.append(words)
    if not body or body[-1] is not None:
        raise MeasureError(f"netlist: no complete subcircuit {name}")
    devices, capacitors = [], []
    for words in body[:-1]:
        kind = words[0][0].lower()
        if kind == "x":
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise MeasureError(f"netlist: garbled device line {' '.join(words)!r}")
            device = Device(words[0], tuple(net.lower() for net in plain[:-1]), plain[-1].lower())
            terminals = 4 if device.model in (NMOS, PMOS) else 3 if device.model in RESISTORS else None
            if terminals is not None and len(device.nodes) != terminals:
                raise MeasureError(f"netlist: {device.name} has {len(device.nodes)} terminals,"
                                   f" {terminals} expected")
            devices.append(device)
        elif kind == "c":
            if len(words) < 4:
                raise MeasureError(f"netlist: garbled capacitor line {' '.join(words)!r}")
            try:
                farad = float(words[3])
            except ValueError:
                raise MeasureError(f"netlist: garbled capacitor line {' '.join(words)!r}") from None
            capacitors.append((words[1].lower(), words[2].lower(), farad))
    return devices, capacitors


def channel(device):
    return {device.nodes[0], device.nodes[2]}


def other_end(device, nets):
    """The channel or resistor terminal of device that is not in nets; exactly one must be."""
    ends = [device.nodes[0], device.nodes[2]] if device.model in (NMOS, PMOS) else list(device.nodes[:2])
    inside = [net for net in ends if net in nets]
    outside = [net for net in ends if net not in nets]
    if len(inside) != 1 or len(outside) != 1:
        raise MeasureError(f"pre groups: {device.name} {' '.join(device.nodes)} should have one end"
                           f" on {', '.join(sorted(nets))}")
    return outside[0]


def expect(group, found, count):
    if len(found) != count:
        names = ", ".join(f"{d.name} ({' '.join(d.nodes)})" for d in found) or "none"
        raise MeasureError(f"pre groups: {group} holds {len(found)} devices, {count} expected: {names}")


def pre_groups(devices):
    """The extracted devices ahead of chopper 2, by group, found from their nets.

    Chopper 1 is the four nmos switches that chop or chopb gate between sense
    or vref and the pair's gates. The pair is the pmos on those gates. Chopper
    2 is the chop-gated nmos on the pair's drains, and the folding sinks are
    the other nmos there, with the resistors on their sources as degeneration.
    A count that differs from the drawn core, or any other device on those
    nets, fails, so that no device falls into post unseen.
    """
    mos = [d for d in devices if d.model in (NMOS, PMOS)]
    resistors = [d for d in devices if d.model in RESISTORS]

    # chopper 1 and the pair's gates
    chopper1 = [d for d in mos if d.model == NMOS and d.nodes[1] in CHOP_NETS
                and channel(d) & set(INPUT_NETS)]
    expect("chopper 1", chopper1, 4)
    gates = {other_end(d, set(INPUT_NETS)) for d in chopper1}
    if len(gates) != 2 or gates & (set(CHOP_NETS) | set(SUPPLY_NETS)):
        raise MeasureError(f"pre groups: chopper 1 reaches {len(gates)} gate nets, 2 expected")
    for gate in gates:
        switches = [d for d in chopper1 if gate in channel(d)]
        ends = {other_end(d, {gate}) for d in switches}
        phases = {d.nodes[1] for d in switches}
        if ends != set(INPUT_NETS) or phases != set(CHOP_NETS):
            raise MeasureError(f"pre groups: gate net {gate} is not switched to sense and vref"
                               " on opposite chop phases")

    # input pair and its drains
    pair = [d for d in mos if d.nodes[1] in gates]
    expect("input pair", pair, 2)
    if any(d.model != PMOS for d in pair) or {d.nodes[1] for d in pair} != gates:
        raise MeasureError("pre groups: the pair is not one pmos on each gate net")
    tails = channel(pair[0]) & channel(pair[1])
    if len(tails) != 1:
        raise MeasureError("pre groups: the pair's two sides share no single tail net")
    folds = {other_end(d, tails) for d in pair}
    if len(folds) != 2:
        raise MeasureError("pre groups: the pair's drains are not two nets")

    # chopper 2 and the folding sinks on the pair's drains
    chopper2 = [d for d in mos if d.model == NMOS and d.nodes[1] in CHOP_NETS and channel(d) & folds]
    expect("chopper 2", chopper2, 4)
    for fold in folds:
        if len([d for d in chopper2 if fold in channel(d)]) != 2:
            raise MeasureError(f"pre groups: chopper 2 does not take two switches from {fold}")
    sinks = [d for d in mos if d.model == NMOS and d.nodes[1] not in CHOP_NETS and channel(d) & folds]
    expect("folding sinks", sinks, 2)
    sources = {other_end(d, folds) for d in sinks}
    if len(sources) != 2 or sources & set(SUPPLY_NETS):
        raise MeasureError("pre groups: the sinks have no degeneration nodes of their own")

    # degeneration resistors from the sinks' sources to vss
    degeneration = [d for d in resistors if set(d.nodes[:2]) & sources]
    expect("sink degeneration", degeneration, 2)
    if any(other_end(d, sources) != "vss" for d in degeneration):
        raise MeasureError("pre groups: a sink degeneration resistor does not end on vss")

    groups = {"chopper 1": chopper1, "input pair": pair, "folding sinks": sinks,
              "sink degeneration": degeneration, "chopper 2": chopper2}

    # no other noisy device on the nets inside the groups
    taken = {d.name for members in groups.values() for d in members}
    inner = gates | folds | sources
    strays = [d for d in mos + resistors if d.name not in taken
              and set(d.nodes[:3] if d.model in (NMOS, PMOS) else d.nodes[:2]) & inner]
    if strays:
        names = ", ".join(f"{d.name} ({' '.join(d.nodes)})" for d in strays)
        raise MeasureError(f"pre groups: devices outside the groups sit on their nets: {names}")
    for group, count in PRE_GROUPS:
        expect(group, groups[group], count)
    return groups, gates


def contribution(device, instance=CORE):
    """The .noise vector of one extracted device inside the core's instance."""
    inner = "nr1" if device.model in RESISTORS else f"n{device.model}"
    return f"onoise_n.{instance}.{device.name.lower()}.{inner}"


def wire_farad(capacitors, net):
    """Extracted wire capacitance from a net to every other net."""
    return sum(farad for a, b, farad in capacitors if (a == net) != (b == net))


def group_report(devices, groups):
    """One line a noisy device: the group it went to and its nets."""
    lines = []
    taken = set()
    for group, _ in PRE_GROUPS:
        for device in groups[group]:
            taken.add(device.name)
            lines.append(f"noise: pre, {group}: {device.name} {device.model} {' '.join(device.nodes)}")
    for device in devices:
        if device.name not in taken and device.model in (NMOS, PMOS) + RESISTORS:
            lines.append(f"noise: post: {device.name} {device.model} {' '.join(device.nodes)}")
    return lines


def spectra_deck(header, netlist, groups, gates, capacitors):
    """The block deck with the pre sum and the pair's gate capacitance written in."""
    template = (ROOT / "benches" / "noise.sp").read_text()
    title, _, body = template.partition("\n")
    terms = [contribution(d) for group, _ in PRE_GROUPS for d in groups[group]]
    pre = [f"    let pre = {terms[0]}^2"] + [f"    let pre = pre + {term}^2" for term in terms[1:]]
    # Chopper 1 switches the whole gate net, so its extracted wire capacitance
    # is added to the device's own cgg.
    sides = []
    for side, gate in zip("ab", sorted(gates)):
        device = next(d for d in groups["input pair"] if d.nodes[1] == gate)
        sides.append(f"let gate_{side} = @n.{CORE}.{device.name.lower()}.n{device.model}[cgg]"
                     f" + {wire_farad(capacitors, gate):.6e}")
    for marker, text in (("$PRE_SUM", "\n".join(pre)), ("$GATE_SIDES", "\n".join(sides))):
        if body.count(marker) != 1:
            raise MeasureError(f"benches/noise.sp holds {marker} {body.count(marker)} times, once expected")
        body = body.replace(marker, text)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def loop_deck(header, netlist):
    template = (ROOT / "benches" / "noise_loop.sp").read_text()
    title, _, body = template.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def deck_faults(log_text):
    """Lines of an ngspice log that void its run."""
    # An operating point that only the transient fallback reached is not the
    # running point (one noise run from it read 988 mV at out), so it fails too.
    return [line for line in log_text.splitlines()
            if re.match(r"\s*(Error|error)\b", line) or "aborted" in line
            or "no such vector" in line or "Timestep too small" in line
            or "Transient op started" in line]


def run_deck(folder, name, text, limit_s=RUN_LIMIT_S):
    """Runs one deck in folder and returns its output, failing on any ngspice error."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    log = Path(folder) / f"{name}.log"
    print(f"noise: running {deck.name}", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, text=True,
                                errors="replace", capture_output=True, timeout=limit_s)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice ran past {limit_s} s") from None
    log.write_text(result.stdout + "\n* stderr\n" + result.stderr)
    broken = deck_faults(result.stdout + "\n" + result.stderr)
    if result.returncode != 0 or broken:
        detail = broken[0].strip() if broken else f"exit {result.returncode}"
        raise MeasureError(f"{name} failed ({detail}); see {log}")
    return result.stdout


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


def broadband_rms(folder):
    """Closed-loop noise at vo that the CDS samples, referred to out; the worst level.

    The spectrum is taken at vo, so the clamp switch's own noise stays out of
    it and the clamp keeps its kT/C term. Both samples see the integrating
    loop's spectrum, weighted as one process at the two ends of the valid
    window. In reset the 60 kOhm resistor adds about the kT/C of Cint at vo,
    which the reset term already holds.
    """
    worst = 0.0
    for level in range(LOOP_LEVELS):
        freq, density = read_spectrum(os.path.join(folder, f"noise_loop_{level}"))
        for delay in CDS_DELAYS:
            sampled = measure.cds_sampled_rms(freq, density, delay)
            print(f"noise: loop level {level}, samples {1e6 * delay:.1f} us apart:"
                  f" {1e3 * sampled:.4f} mV rms at vo", flush=True)
            worst = max(worst, sampled)
    return TRANSFER * worst


def fold(folder, temp_c, log_text=None):
    conductance = 2.0 / measure.bolometer_ohm(temp_c)
    if log_text is None:
        try:
            with open(os.path.join(folder, "run.log"), encoding="utf-8", errors="replace") as handle:
                log_text = handle.read()
        except FileNotFoundError:
            raise MeasureError("no run log") from None
    chopped, unchopped, white = ota_terms(folder, conductance)

    # chopper 1 moving the pair's gates between col and vref
    switched = TRANSFER / CINT * chopper_charge_rms(gate_farad(log_text), temp_c)

    # broadband noise at vo, sampled when the clamp opens and read live after reset
    broadband = broadband_rms(folder)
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


def run_bench():
    """Picks the pre devices from the extraction, runs both decks and folds them."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    try:
        text = Path(netlist).read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"netlist {netlist}: {error}") from None

    # split the extracted core's devices into pre and post
    devices, capacitors = subckt_devices(text)
    groups, gates = pre_groups(devices)
    for line in group_report(devices, groups):
        print(line, flush=True)
    for gate in sorted(gates):
        print(f"noise: pair gate net {gate} has {wire_farad(capacitors, gate):.4g} F of wire", flush=True)

    # block spectra, then the integrating loop
    log_text = run_deck(folder, "spectra", spectra_deck(header, netlist, groups, gates, capacitors))
    for line in log_text.splitlines():
        if line.startswith(("ota:", "dac:")):
            print(f"noise: {line}", flush=True)
    loop_text = run_deck(folder, "loop", loop_deck(header, netlist))
    for line in loop_text.splitlines():
        if line.startswith("loop:"):
            print(f"noise: {line}", flush=True)
    return fold(folder, temp_c, log_text)


def main():
    try:
        figures = run_bench()
        measure.print_figures(figures)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
