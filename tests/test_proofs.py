"""Proofs of the column's function on its model, read through the sequencer."""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from vencol import seqbench
from vencol.seqbench import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

# Tint Cc / ((Cc + Ch + Cp) Cint) = 4 us x 1 pF / (1.33 pF x 2 pF)
TRANSFER_V_PER_A = 1.504e6
GAIN_TOLERANCE = 0.10
FULL_SCALE_V = 0.15

# 0.3 V across 20 kOhm at 27 C
BOLOMETER_A = 15e-6

# difference currents of the ramp
RAMP_NA = (-95.0, -63.0, -32.0, 0.0, 32.0, 63.0, 95.0)

# pixel alone +0.2 %: 15 uA x 0.002 = 30 nA, so 30 nA x 1.504e6 V/A
COMMON_STEP = 0.002
PIXEL_ALONE_V = 45.1e-3
REJECTION = 0.01

# Settled read: code +20 sources 300 nA and the pixel at -1.6 % takes 240 nA
# less, so 60 nA x 1.504e6 V/A = 90.2 mV. The pixel's self-heating adds about
# 5 mV: 4.4 uW into 1 nJ/K warms it 4.4 mK/us from sel's rise, and at -2 %/K
# its extra current integrated from 0.5 to 4.5 us after sel is 13 fC.
WAKE_CODE = 20
WAKE_DG = -0.016
SETTLED_V = 95.2e-3
WITHIN_V = 1e-3

# read lengths, twake + tint + 17 cycles
SETTLED_CYCLES = 257
WAKING_CYCLES = 77
SHORT_CYCLES = 62


class ProofFailure(AssertionError):
    """A result that misses the answer worked out by hand."""


@pytest.fixture(scope="module")
def bench():
    print("building the read bench of the sequencer and the column model")
    return seqbench.build_read_bench(ROOT)


def read_all(bench, folder, requests):
    """Reads each request from sleep in a run of its own, two at a time."""
    def one(item):
        index, request = item
        return seqbench.read_model(bench, folder / f"read{index}.log", **request)

    with ThreadPoolExecutor(2) as pool:
        reads = list(pool.map(one, enumerate(requests)))
    for request, values in zip(requests, reads):
        print(f"read {request}: out {1e3 * values['out_v']:.3f} mV")
    return reads


def finite(values, what):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ProofFailure(f"{what}: reads missing or not a number")
    return array


# differential-current ramp

def ramp_requests(blind=True):
    requests = []
    for current in RAMP_NA:
        step = current * 1e-9 / BOLOMETER_A
        requests.append(dict(dg_pixel=step / 2, dg_blind=-step / 2 if blind else 0.0))
    return requests


def judge_ramp(currents_a, outs_v):
    """Gain error in per cent of a ramp that spans full scale."""
    currents = finite(currents_a, "ramp inputs")
    outs = finite(outs_v, "ramp")
    if outs.shape != currents.shape:
        raise ProofFailure(f"ramp: {outs.size} reads for {currents.size} inputs")
    swing = outs - outs[np.argmin(np.abs(currents))]
    if swing.max() < 0.85 * FULL_SCALE_V or swing.min() > -0.85 * FULL_SCALE_V:
        raise ProofFailure(f"ramp spans {swing.min():+.3f} to {swing.max():+.3f} V, "
                           f"not full scale")
    slope = np.polyfit(currents, outs, 1)[0]
    error = slope / TRANSFER_V_PER_A - 1.0
    if abs(error) > GAIN_TOLERANCE:
        raise ProofFailure(f"ramp transfer {slope:.4g} V/A, {100 * error:+.1f} % from "
                           f"{TRANSFER_V_PER_A:.4g}")
    return 100.0 * error


@pytest.fixture(scope="module")
def ramp(bench, tmp_path_factory):
    reads = read_all(bench, tmp_path_factory.mktemp("ramp"), ramp_requests())
    return np.array(RAMP_NA) * 1e-9, np.array([read["out_v"] for read in reads])


@pytest.fixture(scope="module")
def ramp_blind_missing(bench, tmp_path_factory):
    reads = read_all(bench, tmp_path_factory.mktemp("ramp_blind"), ramp_requests(blind=False))
    return np.array(RAMP_NA) * 1e-9, np.array([read["out_v"] for read in reads])


def test_current_ramp(ramp):
    """A difference current over full scale reads at Tint Cc / ((Cc + Ch + Cp) Cint).

    Runs the column model at its drawn values through the sequencer in Icarus,
    because a read on transistors costs minutes and the ramp takes seven.
    """
    error = judge_ramp(*ramp)
    print(f"ramp: gain error {error:+.2f} % against {TRANSFER_V_PER_A:.4g} V/A")


@pytest.mark.parametrize("spoil", ["halved", "doubled", "negated", "blind missing"])
def test_current_ramp_check_fails(spoil, ramp, ramp_blind_missing):
    """Runs the model, then the ramp's check on a spoiled result."""
    currents, outs = ramp
    spoiled = {
        "halved": lambda: (currents, outs / 2),
        "doubled": lambda: (currents, outs * 2),
        "negated": lambda: (currents, -outs),
        "blind missing": lambda: ramp_blind_missing,
    }[spoil]()
    with pytest.raises(ProofFailure):
        judge_ramp(*spoiled)


# common bolometer step

def judge_common(base_v, common_v, alone_v):
    """Substrate rejection in dB of a common step against the pixel alone."""
    base, common, alone = finite([base_v, common_v, alone_v], "common step")
    change_alone = alone - base
    change_common = common - base
    if abs(change_alone / PIXEL_ALONE_V - 1.0) > GAIN_TOLERANCE:
        raise ProofFailure(f"pixel alone moved out by {1e3 * change_alone:+.2f} mV, "
                           f"want {1e3 * PIXEL_ALONE_V:+.1f} mV within 10 %")
    if abs(change_common) > REJECTION * change_alone:
        raise ProofFailure(f"common step moved out by {1e3 * change_common:+.3f} mV, "
                           f"over 1 % of {1e3 * change_alone:.2f} mV")
    return 20.0 * math.log10(change_alone / max(abs(change_common), 1e-12))


@pytest.fixture(scope="module")
def common(bench, tmp_path_factory):
    requests = [dict(), dict(dg_pixel=COMMON_STEP, dg_blind=COMMON_STEP),
                dict(dg_pixel=COMMON_STEP)]
    reads = read_all(bench, tmp_path_factory.mktemp("common"), requests)
    return [read["out_v"] for read in reads]


def test_common_step(common):
    """Both bolometers +0.2 % move out by 1 % or less of the pixel alone +0.2 %.

    Runs the column model at its drawn values through the sequencer in Icarus,
    because a read on transistors costs minutes.
    """
    rejection = judge_common(*common)
    print(f"common step: {rejection:.1f} dB")


@pytest.mark.parametrize("spoil", ["halved", "doubled", "negated", "blind missing"])
def test_common_step_check_fails(spoil, common):
    """Runs the model, then the common step's check on a spoiled result."""
    base, both, alone = common
    spoiled = {
        "halved": lambda: (base / 2, both / 2, alone / 2),
        "doubled": lambda: (base * 2, both * 2, alone * 2),
        "negated": lambda: (-base, -both, -alone),
        "blind missing": lambda: (base, alone, alone),
    }[spoil]()
    with pytest.raises(ProofFailure):
        judge_common(*spoiled)


# wake during a read

def judge_wake(settled, waking, short):
    """A request while waking is held off, and the read in flight reads settled."""
    for name, read, cycles in (("settled", settled, SETTLED_CYCLES),
                               ("waking", waking, WAKING_CYCLES),
                               ("short", short, SHORT_CYCLES)):
        if read["valid_windows"] != 1 or read["busy_cycles"] != cycles:
            raise ProofFailure(f"{name} read: {read['valid_windows']:.0f} valid windows in "
                               f"{read['busy_cycles']:.0f} busy cycles, want 1 in {cycles}")
    levels = finite([settled["out_v"], waking["out_v"], short["out_v"]], "wake")
    if abs(levels[0] / SETTLED_V - 1.0) > GAIN_TOLERANCE:
        raise ProofFailure(f"settled read {1e3 * levels[0]:+.2f} mV, "
                           f"want {1e3 * SETTLED_V:+.1f} mV within 10 %")
    if abs(levels[1] - levels[0]) > WITHIN_V:
        raise ProofFailure(f"read requested while waking is {1e3 * (levels[1] - levels[0]):+.3f} "
                           f"mV from the settled read")
    if abs(levels[2] - levels[0]) <= WITHIN_V:
        raise ProofFailure("a 0.5 us wake reads within 1 mV too, so the reads cannot show a wake")
    return levels[1] - levels[0]


@pytest.fixture(scope="module")
def wake(bench, tmp_path_factory):
    params = CASES / "model_slow_wake.params"
    common_request = dict(code=WAKE_CODE, dg_pixel=WAKE_DG, params=params)
    requests = [dict(twake=200, **common_request),
                dict(twake=20, second_request=10, **common_request),
                dict(twake=5, **common_request)]
    return read_all(bench, tmp_path_factory.mktemp("wake"), requests)


def test_wake_during_read(wake):
    """A read requested while the column wakes is held off; the read in flight reads settled.

    Runs the column model through the sequencer in Icarus, with its trim DAC
    settling in 0.3 us from wake (tests/cases/model_slow_wake.params), because a
    read on transistors costs minutes. The second request falls 1 us into a 2 us
    wake, and the sequencer ignores a request while busy. The DAC's shortfall
    after 2 us is 300 nA x 0.3 us x exp(-2 / 0.3), 0.05 mV at out. After 0.5 us
    it is 19 % of the DAC's current at the start of integration, about 10 mV,
    which the short read shows.
    """
    difference = judge_wake(*wake)
    print(f"wake: read requested while waking {1e3 * difference:+.3f} mV from settled")


@pytest.mark.parametrize("spoil", ["halved", "negated", "waking halved", "request taken"])
def test_wake_check_fails(spoil, wake):
    """Runs the model, then the wake check on a spoiled result."""
    settled, waking, short = (dict(read) for read in wake)
    if spoil in ("halved", "negated"):
        scale = 0.5 if spoil == "halved" else -1.0
        for read in (settled, waking, short):
            read["out_v"] *= scale
    elif spoil == "waking halved":
        waking["out_v"] /= 2
    else:
        waking["valid_windows"] = 2
        waking["busy_cycles"] = 2 * WAKING_CYCLES
    with pytest.raises(ProofFailure):
        judge_wake(settled, waking, short)


# logs that cannot be read

@pytest.mark.parametrize("name", ["read_missing.log", "read_no_valid.log", "read_garbled.log"])
def test_unreadable_read_fails(name):
    with pytest.raises(BenchError):
        seqbench.parse_read(CASES / name)


def test_missing_parameter_file_fails(bench, tmp_path):
    with pytest.raises(BenchError):
        seqbench.read_model(bench, tmp_path / "read.log", params=CASES / "missing.params")
