"""Column reads in ngspice, one transient and one process a read.

Icarus under d_cosim runs once a process, so every read is its own ngspice
run. All runs of a bench share the header that signoff wrote, and so its
seed: the mismatch sample stays the same across the reads of a bench.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from vencol import measure, post
from vencol.measure import MeasureError
from vencol.reads import format_record, parse_record

ROOT = Path(__file__).resolve().parent.parent
CLOCK = 100e-9
LOGIC_HIGH = 1.2
SEARCH_STEP = 16
SEARCH_RELTOL = "1e-4"
CODE_LIMIT = 63


def bits(value, count):
    return [(int(value) >> index) & 1 for index in range(count)]


class Column:
    """Runs reads of the whole column at the corner signoff gives."""

    def __init__(self, folder, header, netlist, temp, reltol=SEARCH_RELTOL, echo=True):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.temp = float(temp)
        self.reltol = reltol
        self.echo = echo
        self.count = 0
        self.records = []

    @classmethod
    def from_environment(cls, reltol):
        """The column at the corner and in the run folder that signoff gives."""
        column = cls(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                     os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_TEMP"], reltol)
        sequencer = ROOT / "build" / "vencol_seq"
        if not sequencer.exists():
            raise MeasureError(f"{sequencer} is missing: run make rtl")
        link = column.folder / "seq"
        if not link.exists():
            link.symlink_to(sequencer)
        return column

    # The run starts from zero with uic and powers up before the read request
    # at 550 ns, because no DC operating point converges at ss_cold with the
    # column asleep.
    def deck(self, index, code, dg, dgb, twake, tint, max_step, reltol=None):
        magnitude = min(abs(int(code)), CODE_LIMIT)
        code_bits = bits(magnitude, 6) + [1 if code < 0 else 0]
        wake = max(int(twake), 5)
        stop = 600e-9 + (wake + int(tint) + 18) * CLOCK
        params = [f"code{j}={LOGIC_HIGH * b}" for j, b in enumerate(code_bits)]
        params += [f"tint{j}={LOGIC_HIGH * b}" for j, b in enumerate(bits(tint, 7))]
        params += [f"twake{j}={LOGIC_HIGH * b}" for j, b in enumerate(bits(twake, 8))]
        params += [f"dgpix={dg!r}", f"dgblind={dgb!r}"]
        signed = -magnitude if code < 0 else magnitude
        return f"""* vencol read {index}
.include {self.header}
.include {self.netlist}
.param {' '.join(params)}
.include {ROOT}/benches/include/fixture.inc
.include {ROOT}/circuits/core.spice
.include {ROOT}/circuits/column.spice
.model sequencer d_cosim simulation="ivlng" sim_args=["./seq"]
.options method=gear reltol={reltol or self.reltol}

.control
save out vclamp valid
tran 10e-9 {stop:.4e} 0 {max_step:.1e} uic
meas tran valid_on when v(valid)=0.6 rise=1
meas tran valid_off when v(valid)=0.6 fall=1
let window = valid_on + 300e-9
meas tran level_out avg v(out) from=$&window to=$&valid_off
meas tran level_clamp avg v(vclamp) from=$&window to=$&valid_off
let level_uv = (level_out - level_clamp) * 1e6
echo "read: index {index} code {signed} dg {dg!r} dgb {dgb!r} twake {int(twake)} tint {int(tint)} microvolt $&level_uv"
.endc
.end
"""

    def read(self, code=0, dg=0.0, dgb=0.0, twake=20, tint=40, reltol=None):
        """One read from sleep; returns out - vclamp in volts."""
        index = self.count
        self.count += 1
        path = self.folder / f"read{index:03d}.sp"
        log = self.folder / f"read{index:03d}.log"

        # Icarus cannot step back in time, so a step that ngspice rejects just
        # after a sequencer event aborts the run; such a read is repeated with
        # a finer step. The abort comes early in the read, so a retry is cheap.
        for max_step in (4e-9, 3e-9, 2e-9, 1e-9):
            path.write_text(self.deck(index, code, dg, dgb, twake, tint, max_step, reltol))
            with open(log, "w") as handle:
                result = subprocess.run(
                    ["ngspice", "-b", path.name], cwd=self.folder, stdout=handle,
                    stderr=subprocess.STDOUT, timeout=900, check=False)
            text = log.read_text(errors="replace")
            if "time reversal" not in text:
                break
            if self.echo:
                print(f"read {index}: stepped back past an event at a {max_step * 1e9:.0f} ns step",
                      flush=True)
        lines = [line for line in text.splitlines() if line.startswith("read:")]
        broken = [line for line in text.splitlines()
                  if re.match(r"\s*meas\S* .* failed", line) or "aborted" in line
                  or line.startswith("Error")]
        if result.returncode != 0 or len(lines) != 1 or broken:
            raise MeasureError(f"read {index} failed; see {log}")
        head, _, value = lines[0].rpartition(" microvolt ")
        try:
            volts = float(value) * 1e-6
        except ValueError:
            raise MeasureError(f"read {index} printed no level; see {log}") from None
        record = parse_record(f"{head} out {volts!r}")
        self.records.append(record)
        if self.echo:
            print(format_record(record), flush=True)
        return record["out"]

    def log(self):
        """Writes the records in the form the figures read, and returns its path."""
        lines = []
        for record in self.records:
            lines.append(format_record(record))
            if record["index"] == 3 and hasattr(self, "trim_code"):
                lines.append(f"trim: code {self.trim_code} out {self.trim_out!r}")
        path = self.folder / "reads.log"
        path.write_text("\n".join(lines) + "\n")
        return path

    def trim(self):
        """Finds the code whose zero-signal read lies nearest zero, in four reads."""
        # the search only needs to land on a code, so it runs at the looser tolerance
        first = self.read(code=0, reltol=SEARCH_RELTOL)
        step = -SEARCH_STEP if first > 0 else SEARCH_STEP
        second = self.read(code=step, reltol=SEARCH_RELTOL)
        slope = (second - first) / step
        if slope <= 0:
            raise MeasureError(f"trim: the DAC moves the output the wrong way ({slope:.4g} V a code)")
        low = math.floor(-first / slope)
        low = max(-CODE_LIMIT, min(CODE_LIMIT - 1, low))
        out_low = self.read(code=low, reltol=SEARCH_RELTOL)
        out_high = self.read(code=low + 1, reltol=SEARCH_RELTOL)
        code, out = (low, out_low) if abs(out_low) <= abs(out_high) else (low + 1, out_high)
        if self.echo:
            print(f"trim: code {code} out {out!r}", flush=True)
        self.trim_code, self.trim_out, self.slope = code, out, slope
        return code


def per_volt(temp_c):
    """Pixel conductance step that moves the ideal output by one volt."""
    ideal = measure.ideal_gain_v_per_a(post.TINT, post.CC, post.CH, post.CINT)
    return 1.0 / (ideal * post.PIXEL_BIAS * post.pixel_conductance(temp_c))


def run_column(column):
    code = column.trim()
    delta = 0.1 * per_volt(column.temp)
    column.read(code=code)
    column.read(code=code, dg=delta)
    column.read(code=code, dg=-delta)
    return post.column_figures(column.log(), column.temp)


def run_ramp(column):
    code = column.trim()
    step = 0.02 * per_volt(column.temp)
    for index in range(21):
        column.read(code=code, dg=(index - 10) * step)
    return post.ramp_figures(column.log(), column.temp)


def run_substrate(column):
    code = column.trim()
    column.read(code=code)
    column.read(code=code, dg=0.002, dgb=0.002)
    column.read(code=code, dg=0.002)
    return post.substrate_figures(column.log(), column.temp)


def run_trim(column):
    column.trim()
    return post.trim_figures(column.log(), column.temp)


def walk_onto(column, code, target, guess, volt, twake=40, tolerance=0.02, reads=10):
    """Pixel step that puts a read at this code within tolerance of the target.

    The output rises with the pixel's conductance at about one volt a volt-step.
    Steps double while the reads stay on one side, since a clipped read hardly
    moves, and a bracketed target is closed by false position, or by halving
    where an end is clipped.
    """
    below = above = None
    dg = guess
    reach = 1.0
    for _ in range(reads):
        out = column.read(code=code, dg=dg, twake=twake)
        if abs(out - target) <= tolerance:
            return dg
        if out < target and (below is None or dg > below[0]):
            below = (dg, out)
        if out > target and (above is None or dg < above[0]):
            above = (dg, out)
        if below and above:
            if max(abs(below[1]), abs(above[1])) < 0.2:
                dg = below[0] + (target - below[1]) * (above[0] - below[0]) / (above[1] - below[1])
            else:
                dg = 0.5 * (below[0] + above[0])
        else:
            # widen the step while the reads stay on one side, as a clipped read does
            dg += (target - out) * volt * reach
            reach *= 2.0
    raise MeasureError(f"wake: no pixel step puts code {code} on {target} V in {reads} reads")


def run_wake(column, wakes=tuple(range(5, 30, 2)), reference=200, target=0.05):
    column.trim()
    volt = per_volt(column.temp)
    for code in (-63, 0, 63):
        # offset the pixel against the settled DAC, then walk it onto the target
        guess = target * volt - (code - column.trim_code) * column.slope * volt
        dg = walk_onto(column, code, target, guess, volt)
        for twake in wakes:
            column.read(code=code, dg=dg, twake=twake)
        column.read(code=code, dg=dg, twake=reference)
    return post.wake_figures(column.log(), column.temp)


# benches whose figures are below a millivolt run at the tighter tolerance
RELTOL = {"ramp": "1e-5", "substrate": "1e-5"}

RUNS = {
    "column": run_column,
    "ramp": run_ramp,
    "substrate": run_substrate,
    "trim": run_trim,
    "wake": run_wake,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in RUNS:
        print(f"usage: python3 -m vencol.bench {{{'|'.join(RUNS)}}}", file=sys.stderr)
        return 2
    try:
        column = Column.from_environment(RELTOL.get(argv[1], SEARCH_RELTOL))
        figures = RUNS[argv[1]](column)
    except (MeasureError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
