"""Sequencer bench and reset test in Icarus."""

import re
import subprocess
import sys
from pathlib import Path

from vencol import measure

SEQUENCER = "rtl/vencol_seq.sv"
MODEL = "model/vencol_column.sv"
BENCH = "tests/seq/vencol_seq_tb.sv"
RESET_TEST = "tests/seq/vencol_seq_reset_tb.sv"
READ_BENCH = "tests/seq/vencol_read_tb.sv"
BUILD = "build/seq"
TIMEOUT_S = 120

READ_KEYS = ("out_v", "out_spread_v", "valid_windows", "busy_cycles")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    """A bench that cannot be built, run or read."""


def _run(command, timeout):
    try:
        return subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]}: not found") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{' '.join(command)}: no end after {timeout} s") from error


def build(root, name, sources, top):
    """Compiles sources under root into build/seq/NAME."""
    root = Path(root)
    for source in sources:
        if not (root / source).is_file():
            raise BenchError(f"{source}: no such file")
    binary = root / BUILD / name
    binary.parent.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-s", top, "-o", str(binary)]
    result = _run(command + [str(root / source) for source in sources], TIMEOUT_S)
    if result.returncode != 0:
        raise BenchError(f"iverilog {name}: {(result.stderr or result.stdout).strip()}")
    return binary


def simulate(binary, plusargs=(), log=None, timeout=TIMEOUT_S):
    """Runs a compiled bench; returns its output and keeps it in log."""
    if not Path(binary).is_file():
        raise BenchError(f"{binary}: no such file")
    result = _run(["vvp", "-n", str(binary), *plusargs], timeout)
    text = result.stdout + result.stderr
    if log is not None:
        Path(log).write_text(text)
    if result.returncode != 0:
        raise BenchError(f"vvp {Path(binary).name} exited with {result.returncode}: "
                         f"{text.strip().splitlines()[-1] if text.strip() else 'no output'}")
    return text


def figure(text, name):
    """The one count printed as 'seq_bench.NAME = N'."""
    found = re.findall(rf"^seq_bench\.{name} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"seq_bench.{name}: {len(found)} lines in the output, 1 expected")
    if not found[0].isdigit():
        raise BenchError(f"seq_bench.{name}: '{found[0]}' is not a count")
    return int(found[0])


def parse_read(path):
    """Figures of one read bench log, each key exactly once."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    text = path.read_text()
    values = {}
    for key in READ_KEYS:
        found = re.findall(rf"^{key} = ({NUMBER})\s*$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"{path}: {len(found)} lines of {key}, 1 expected")
        values[key] = float(found[0])
    return values


def build_read_bench(root):
    """The one-read bench of the model through the sequencer."""
    return build(root, "vencol_read_tb", [SEQUENCER, MODEL, READ_BENCH], "vencol_read_tb")


def read_model(binary, log, tint=40, twake=20, code=0, dg_pixel=0.0, dg_blind=0.0,
               second_request=0, params=None):
    """One read of the column model from sleep; returns out and the read's counts."""
    plusargs = [f"+tint={tint}", f"+twake={twake}", f"+code={code}",
                f"+dg_pixel={dg_pixel:.9g}", f"+dg_blind={dg_blind:.9g}",
                f"+second_request={second_request}"]
    if params is not None:
        if not Path(params).is_file():
            raise BenchError(f"{params}: no such file")
        plusargs.append(f"+params={params}")
    simulate(binary, plusargs, log)
    return parse_read(log)


def echo_failures(text):
    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(f"  {line}", flush=True)


def main(root="."):
    root = Path(root)
    logs = root / BUILD
    try:
        print("seq_bench: building the bench and the reset test", flush=True)
        bench = build(root, "vencol_seq_tb", [SEQUENCER, MODEL, BENCH], "vencol_seq_tb")
        reset = build(root, "vencol_seq_reset_tb", [SEQUENCER, RESET_TEST], "vencol_seq_reset_tb")

        print("seq_bench: running the bench with the column model", flush=True)
        text = simulate(bench, log=logs / "vencol_seq_tb.log")
        echo_failures(text)
        failures = figure(text, "failures")
        print(f"seq_bench: {failures} failures, log in {BUILD}/vencol_seq_tb.log", flush=True)

        print("seq_bench: running the reset test", flush=True)
        text = simulate(reset, log=logs / "vencol_seq_reset_tb.log")
        echo_failures(text)
        unknown = figure(text, "unknown_outputs")
        states = figure(text, "unknown_states")
        print(f"seq_bench: {unknown} outputs and {states} state registers unknown after reset",
              flush=True)
    except (BenchError, OSError) as error:
        print(f"seq_bench: {error}", file=sys.stderr)
        return 1
    measure.print_figures({"failures": failures, "unknown_outputs": unknown, "unknown_states": states})
    return 0


if __name__ == "__main__":
    sys.exit(main())
