"""Column reads in ngspice, one transient and one process a read.

Icarus under d_cosim runs once a process, so every read is its own ngspice
run. All runs of a bench share the header that signoff wrote, and so its
seed: the mismatch sample stays the same across the reads of a bench.
"""

import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from vencol import measure, post
from vencol.measure import MeasureError
from vencol.reads import format_record, parse_record

ROOT = Path(__file__).resolve().parent.parent
CLOCK = 100e-9
SEQUENCER = ROOT / "build" / "vencol_seq"
CORE = ROOT / "circuits" / "core.spice"
LOGIC_HIGH = 1.2
SEARCH_STEP = 16
SEARCH_RELTOL = "1e-4"
SEARCH_LIMIT = 8
CODE_LIMIT = 63
# reads inside full scale follow the code on a straight line; beyond it they may clip
LINEAR = 0.15
# output step of one code at the drawn gain and a 15 nA LSB
NOMINAL_STEP = 1.6e6 * 15e-9
# reads of one bench that run side by side, one folder and one thread each
# signoff already runs a bench a core, and twelve reads sharing eight cores
# took 28 % more CPU time each than one alone, so a bench reads one at a time
# unless VENCOL_READ_WORKERS asks for more
WORKERS = max(1, int(os.environ.get("VENCOL_READ_WORKERS", "1")))
# largest transient steps a read tries, each below the sequencer's 12 ns delay
MAX_STEPS = (10e-9, 4e-9, 2e-9)
# wake lengths of the sweep, in cycles, and of the settled reference
WAKES = (5, 8, 10, 12, 15, 20, 30)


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
        self.search_reads = 0
        self.searches = []
        self.largest_step = MAX_STEPS[0]
        self.lock = threading.Lock()

    @classmethod
    def from_environment(cls, reltol):
        """The column at the corner and in the run folder that signoff gives."""
        column = cls(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                     os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_TEMP"], reltol)
        if not SEQUENCER.exists():
            raise MeasureError(f"{SEQUENCER} is missing: run make rtl")
        return column

    # The run starts from zero with uic and powers up before the read request
    # at 550 ns, because no DC operating point converges at ss_cold with the
    # column asleep.
    def deck(self, index, code, dg, dgb, twake, tint, max_step, reltol=None):
        magnitude = min(abs(int(code)), CODE_LIMIT)
        code_bits = bits(magnitude, 6) + [1 if code < 0 else 0]
        wake = max(int(twake), 5)
        stop = 600e-9 + (wake + int(tint) + 18) * CLOCK
        params = [f"code{j}={b}" for j, b in enumerate(code_bits)]
        params += [f"tint{j}={LOGIC_HIGH * b}" for j, b in enumerate(bits(tint, 7))]
        params += [f"twake{j}={LOGIC_HIGH * b}" for j, b in enumerate(bits(twake, 8))]
        params += [f"dgpix={dg!r}", f"dgblind={dgb!r}"]
        signed = -magnitude if code < 0 else magnitude
        return f"""* vencol read {index}
.include {self.header}
.include {self.netlist}
.param {' '.join(params)}
.include {ROOT}/benches/include/fixture.inc
{self.core_include()}
.include {ROOT}/circuits/column.spice
* Give the sequencer 12 ns of output delay, more than the largest step: d_cosim
* truncates a step that has run past new outputs by more than their delay, and
* Icarus cannot step back, so a 1 ns delay spoiled most reads at ss_cold.
.model sequencer d_cosim simulation="ivlng" sim_args=["./seq"] delay=12e-9
* Keep the analog truncation-error factor at its usual 7: the cosimulated
* sequencer would cut it to 1, which costs a third of a read's time and moved
* a read by 16 uV.
.options method=gear reltol={reltol or self.reltol} xtrtol=7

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

    def core_include(self):
        """The core's schematic, unless the netlist already holds the drawn core."""
        try:
            text = Path(self.netlist).read_text(errors="replace")
        except OSError:
            text = ""
        if re.search(r"(?im)^\.subckt\s+core\b", text):
            return "* the drawn core comes with the netlist"
        return f".include {CORE}"

    def read(self, code=0, dg=0.0, dgb=0.0, twake=20, tint=40, reltol=None):
        """One read from sleep; returns out - vclamp in volts."""
        return self.read_many([dict(code=code, dg=dg, dgb=dgb, twake=twake, tint=tint, reltol=reltol)])[0]

    def read_many(self, reads):
        """Reads side by side, each its own run; returns their levels in order."""
        with self.lock:
            first = self.count
            self.count += len(reads)
        with ThreadPoolExecutor(WORKERS) as pool:
            records = list(pool.map(lambda item: self.run_read(first + item[0], **item[1]),
                                    enumerate(reads)))
        with self.lock:
            self.records.extend(records)
            self.records.sort(key=lambda record: record["index"])
        if self.echo:
            for record in records:
                print(format_record(record), flush=True)
        return [record["out"] for record in records]

    def run_read(self, index, code=0, dg=0.0, dgb=0.0, twake=20, tint=40, reltol=None):
        folder = self.folder / f"read{index:03d}"
        folder.mkdir(parents=True, exist_ok=True)
        link = folder / "seq"
        if not link.exists():
            link.symlink_to(SEQUENCER)
        path = folder / "read.sp"
        log = folder / "read.log"

        # Icarus cannot step back in time, so a step that ngspice rejects just
        # after a sequencer event spoils the run; such a run is stopped at the
        # first report of it and the read is repeated with a finer step, as is
        # one that stopped with "timestep too small".
        steps = [step for step in MAX_STEPS if step <= self.largest_step]
        if not steps:
            raise MeasureError(f"read {index}: every step down to {MAX_STEPS[-1] * 1e9:.0f} ns"
                               " stopped on too small a step in an earlier read")
        for max_step in steps:
            path.write_text(self.deck(index, code, dg, dgb, twake, tint, max_step, reltol))
            returncode, reversed_ = run_stopping_on_reversal(folder, path, log)
            text = log.read_text(errors="replace")
            stalled = "timestep too small" in text.lower()
            if not (reversed_ or stalled):
                break
            # a corner that stalls at a step stalls at it in every read
            if stalled:
                with self.lock:
                    self.largest_step = min(self.largest_step, max_step / 2)
            if self.echo:
                what = "stepped back past an event" if reversed_ else "stopped on too small a step"
                print(f"read {index}: {what} at a {max_step * 1e9:.0f} ns step", flush=True)
        lines = [line for line in text.splitlines() if line.startswith("read:")]
        broken = [line for line in text.splitlines()
                  if re.match(r"\s*meas\S* .* failed", line) or "aborted" in line
                  or line.startswith("Error")]
        if returncode != 0 or len(lines) != 1 or broken:
            raise MeasureError(f"read {index} failed; see {log}")
        head, _, value = lines[0].rpartition(" microvolt ")
        try:
            volts = float(value) * 1e-6
        except ValueError:
            raise MeasureError(f"read {index} printed no level; see {log}") from None
        return parse_record(f"{head} out {volts!r}")

    def log(self):
        """Writes the records in the form the figures read, and returns its path."""
        lines = [format_record(record) for record in self.records]
        for after, code, out in reversed(self.searches):
            lines.insert(after, f"trim: code {code} out {out!r}")
        path = self.folder / "reads.log"
        path.write_text("\n".join(lines) + "\n")
        return path

    def trim(self, blind=0.0, tint=40):
        """Finds the code whose zero-signal read lies nearest zero.

        Three reads where the column starts inside full scale: code 0, a code
        that the nominal step puts near zero, then the code that the slope
        between them gives, which is kept. A clipped read says only on which
        side zero lies, so it takes no part in the slope, and the step toward
        zero doubles while the reads stay clipped, up to full code. A column
        whose zero lies more than half a code past full code fails. A blind
        step moves the zero read as a pixel-to-blind spread does.
        """
        levels = {}

        def take(code):
            code = max(-CODE_LIMIT, min(CODE_LIMIT, int(code)))
            if code not in levels:
                # the search only needs to land on a code, so it runs at the looser tolerance
                levels[code] = self.read(code=code, dgb=blind, tint=tint, reltol=SEARCH_RELTOL)
                check_monotonic(levels)
            return code

        take(0)
        while True:
            if len(levels) >= SEARCH_LIMIT:
                raise MeasureError(f"trim: no code found in {SEARCH_LIMIT} reads ({format_levels(levels)})")
            move = next_search_code(levels)
            if move[0] == "keep":
                break
            if move[0] == "beyond":
                edge, slope = move[1], move[2]
                found = f"code {edge:+d} still reads {levels[edge]:+.4f} V"
                if slope:
                    found += f", which the slope puts at code {edge - levels[edge] / slope:+.1f}"
                raise MeasureError(
                    f"trim: the column offset lies beyond the DAC's range of codes -{CODE_LIMIT} to"
                    f" +{CODE_LIMIT}: {found} ({format_levels(levels)})")
            take(move[1])
        code = take(move[1])
        self.trim_code, self.trim_out = code, levels[code]

        # the widest span inside full scale gives the slope that reaches furthest
        inside = sorted(code for code, out in levels.items() if abs(out) <= LINEAR)
        self.slope = (levels[inside[-1]] - levels[inside[0]]) / (inside[-1] - inside[0])
        self.search_reads = len(self.records)
        self.searches.append((self.search_reads, code, self.trim_out))
        if self.echo:
            print(f"trim: code {code} out {self.trim_out!r}", flush=True)
        return code


def run_stopping_on_reversal(folder, path, log, limit_s=1800):
    """Runs one deck, copying its output to log; stops it at a time reversal.

    Returns the exit code and whether a time reversal was reported.
    """
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, text=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   errors="replace")
        watchdog = threading.Timer(limit_s, process.kill)
        watchdog.start()
        reversed_ = False
        try:
            for line in process.stdout:
                handle.write(line)
                if "time reversal" in line:
                    reversed_ = True
                    process.kill()
                    break
        finally:
            process.stdout.close()
            returncode = process.wait()
            watchdog.cancel()
    if returncode < 0 and not reversed_:
        raise MeasureError(f"ngspice was stopped after {limit_s} s; see {log}")
    return returncode, reversed_


def format_levels(levels):
    return ", ".join(f"code {code:+d} {out:+.4f} V" for code, out in sorted(levels.items()))


def check_monotonic(levels, tolerance=2e-3):
    """A higher code must never read lower, beyond the read's own scatter.

    Only reads inside full scale take part. Clipped reads at two codes need
    not follow the code's order, so a clipped read counts only for its side:
    every read clipped high must lie at a higher code than every read clipped
    low.
    """
    inside = sorted(code for code, out in levels.items() if abs(out) <= LINEAR)
    for low, high in zip(inside, inside[1:]):
        if levels[high] < levels[low] - tolerance:
            raise MeasureError(f"trim: the DAC moves the output the wrong way ({format_levels(levels)})")
    above = [code for code, out in levels.items() if out > LINEAR]
    below = [code for code, out in levels.items() if out < -LINEAR]
    if above and below and min(above) < max(below):
        raise MeasureError(f"trim: the DAC moves the output the wrong way ({format_levels(levels)})")


def next_search_code(levels):
    """The search's next step from the reads so far, as (what, code, slope).

    what is "read" for a code to read next, "keep" for the code to read last
    and keep, and "beyond" when full code still reads clipped or the slope
    puts zero more than half a code past full code.
    """
    inside = sorted((code for code, out in levels.items() if abs(out) <= LINEAR),
                    key=lambda code: abs(levels[code]))

    # two reads on the straight part set the slope
    if len(inside) >= 2:
        near, other = inside[0], inside[1]
        slope = (levels[other] - levels[near]) / (other - near)
        if slope <= 0:
            raise MeasureError(f"trim: the DAC moves the output the wrong way ({format_levels(levels)})")
        exact = near - levels[near] / slope
        if abs(exact) > CODE_LIMIT + 0.5:
            edge = CODE_LIMIT if exact > 0 else -CODE_LIMIT
            return ("read" if edge not in levels else "beyond", edge, slope)
        return ("keep", max(-CODE_LIMIT, min(CODE_LIMIT, round(exact))), slope)

    # one read on the straight part: a second one by the nominal step
    if len(inside) == 1:
        near = inside[0]
        toward = -1 if levels[near] > 0 else 1
        code = near + toward * max(1, round(abs(levels[near]) / NOMINAL_STEP))
        code = max(-CODE_LIMIT, min(CODE_LIMIT, code))
        if code in levels:
            code = near - toward * 2
        return ("read", code, None)

    # every read clipped: bisect a bracket, or widen toward zero
    high = [code for code, out in levels.items() if out > LINEAR]
    low = [code for code, out in levels.items() if out < -LINEAR]
    if high and low and min(high) - max(low) > 1:
        return ("read", (min(high) + max(low)) // 2, None)
    if high and low:
        raise MeasureError(f"trim: adjacent codes jump across full scale ({format_levels(levels)})")
    if high:
        edge = min(high)
        if edge == -CODE_LIMIT:
            return ("beyond", edge, None)
        return ("read", max(-CODE_LIMIT, min(edge - SEARCH_STEP, 2 * edge)), None)
    edge = max(low)
    if edge == CODE_LIMIT:
        return ("beyond", edge, None)
    return ("read", min(CODE_LIMIT, max(edge + SEARCH_STEP, 2 * edge)), None)


def per_volt(temp_c):
    """Pixel conductance step that moves the ideal output by one volt."""
    ideal = measure.ideal_gain_v_per_a(post.TINT, post.CC, post.CH, post.CINT)
    return 1.0 / (ideal * post.PIXEL_BIAS * post.pixel_conductance(temp_c))


def run_column(column):
    code = column.trim()
    delta = 0.1 * per_volt(column.temp)
    column.read_many([dict(code=code), dict(code=code, dg=delta), dict(code=code, dg=-delta)])
    return post.column_figures(column.log(), column.temp)


# Fifteen reads, the fewest that the INL may take, spaced so that the ends lie
# near full scale once the column's 6 to 16 % of gain loss is taken off; ramp
# reads at the tighter tolerance cost a sixth more than a search read.
def run_ramp(column, reads=15, step_volts=0.0215):
    code = column.trim()
    step = step_volts * per_volt(column.temp)
    middle = reads // 2
    column.read_many([dict(code=code, dg=(index - middle) * step) for index in range(reads)])
    return post.ramp_figures(column.log(), column.temp)


def run_substrate(column):
    code = column.trim()
    column.read_many([dict(code=code), dict(code=code, dg=0.002, dgb=0.002),
                      dict(code=code, dg=0.002)])
    return post.substrate_figures(column.log(), column.temp)


def run_trim(column):
    column.trim()
    return post.trim_figures(column.log(), column.temp)


def run_trim_spread(column, blind):
    """The search on a column whose blind bolometer is off by a relative step."""
    try:
        code = column.trim(blind=blind)
    finally:
        column.log()
    return {"code": float(code), "out_mv": 1e3 * column.trim_out, "reads": float(len(column.records))}


def run_trim_range(column, side, sign):
    """The search at the spread that the corner gives for this side of the trim range.

    A blind above the pixel (sign +1) reads low at code 0. A search that fails
    names its blind step, so that the record shows which spread it was.
    """
    name = f"SIGNOFF_SPREAD_{side.upper()}_PCT"
    try:
        spread = float(os.environ[name])
    except (KeyError, ValueError):
        raise MeasureError(f"{name} is not a number: the corner gives no {side} spread") from None
    blind = sign * spread / 100
    try:
        figures = run_trim_spread(column, blind)
    except MeasureError as error:
        raise MeasureError(f"blind step {100 * blind:+.2f} %: {error}") from None
    figures["blind_pct"] = 100 * blind
    return figures


def rising(first, last):
    """Whether two (step, read) pairs show the output rising with the step."""
    return (last[1] - first[1]) * (last[0] - first[0]) > 0


def walk_onto(column, code, target, guess, volt, twake=40, tolerance=0.05, reads=10, linear=0.2):
    """Pixel step that puts a read at this code within tolerance of the target.

    The output rises with the pixel's conductance at about one volt a volt-step.
    Two reads inside the linear range give the slope for the next step; while
    reads stay clipped on one side the step doubles, since a clipped read
    hardly moves. A bracketed target is closed by false position, or by
    halving where an end is clipped.
    """
    below = above = None
    taken = []
    dg = guess
    reach = 1.0
    for _ in range(reads):
        out = column.read(code=code, dg=dg, twake=twake)
        if abs(out - target) <= tolerance:
            return dg
        taken.append((dg, out))
        if out < target and (below is None or dg > below[0]):
            below = (dg, out)
        if out > target and (above is None or dg < above[0]):
            above = (dg, out)
        inside = [(step, level) for step, level in taken if abs(level) < linear]
        if below and above:
            if max(abs(below[1]), abs(above[1])) < linear:
                dg = below[0] + (target - below[1]) * (above[0] - below[0]) / (above[1] - below[1])
            else:
                dg = 0.5 * (below[0] + above[0])
        elif len(inside) >= 2 and rising(inside[-2], inside[-1]):
            (first, first_out), (last, last_out) = inside[-2], inside[-1]
            dg = last + (target - last_out) * (last - first) / (last_out - first_out)
        else:
            dg += (target - out) * volt * reach
            reach *= 2.0
    raise MeasureError(f"wake: no pixel step puts code {code} on {target} V in {reads} reads")


def run_wake(column, wakes=WAKES, reference=post.SETTLED_WAKE, target=0.05, codes=(-63, 0, 63)):
    column.trim()
    volt = per_volt(column.temp)

    # Offset the pixel against each code's DAC current and walk it onto the
    # target with reads at the sweep's longest wake; the read that lands is
    # that point of the sweep.
    def place(code):
        guess = target * volt - (code - column.trim_code) * column.slope * volt
        return walk_onto(column, code, target, guess, volt, twake=wakes[-1])

    with ThreadPoolExecutor(len(codes)) as pool:
        steps = list(pool.map(place, codes))

    # the settled reference and the rest of the sweep, every code side by side
    column.read_many([dict(code=code, dg=dg, twake=twake)
                      for code, dg in zip(codes, steps) for twake in (reference,) + wakes[:-1]])
    return post.wake_figures(column.log(), column.temp)


def run_tint(column, tints=(40, 42, 43)):
    """Zero-signal reads at even and odd tint, with the code found at tint 40."""
    code = column.trim()
    levels = column.read_many([dict(code=code, tint=tint) for tint in tints])
    return {f"zero_tint{tint}_mv": 1e3 * level for tint, level in zip(tints, levels)}


def run_odd_tint(column, tints=(41, 43), base=40):
    """Zero-signal reads at odd tints, with the code found at tint 40 and the code found at each tint.

    The kept code of tint 40 is read once more in a run of its own, so the
    record shows that a read from sleep repeats within one mismatch sample.
    A read that a search at an odd tint already took at that code is then
    used again.
    """
    code = column.trim(tint=base)
    figures = {f"code_tint{base}": float(code), f"zero_tint{base}_mv": 1e3 * column.trim_out}
    figures[f"repeat_tint{base}_mv"] = 1e3 * abs(column.read(code=code, tint=base) - column.trim_out)
    for tint in tints:
        first = len(column.records)
        own = column.trim(tint=tint)
        figures[f"code_tint{tint}"] = float(own)
        figures[f"zero_tint{tint}_own_mv"] = 1e3 * column.trim_out

        # the code of tint 40 at this tint, read again only if the search skipped it
        taken = [record["out"] for record in column.records[first:]
                 if record["code"] == code and record["tint"] == tint]
        level = taken[0] if taken else column.read(code=code, tint=tint)
        figures[f"zero_tint{tint}_code{base}_mv"] = 1e3 * level
    column.log()
    return figures


# Benches whose figures are below a millivolt run at a tighter tolerance. At
# 1e-4 a read lies 0.3 mV from one at 1e-5 and the INL at tt read 0.049 %;
# at 5e-5 the read lies 0.08 mV off, the INL reads 0.013 to 0.019 % (0.006 at
# 1e-5), and a read costs two thirds of one at 1e-5 (sweeps/records.log holds
# both benches at half this tolerance).
RELTOL = {"ramp": 5e-5, "substrate": 5e-5}

RUNS = {
    "column": run_column,
    "ramp": run_ramp,
    "substrate": run_substrate,
    "trim": run_trim,
    "wake": run_wake,
    "tint": run_tint,
    "odd_tint": run_odd_tint,
    # a blind 3 % above or below the pixel puts the zero read past either end of full scale
    "trim_low": lambda column: run_trim_spread(column, 0.03),
    "trim_high": lambda column: run_trim_spread(column, -0.03),
    "trim_zero": lambda column: run_trim_spread(column, 0.0),
    # spreads just inside and just outside the trim range, from the corner's parameters
    "trim_inside_low": lambda column: run_trim_range(column, "inside", 1),
    "trim_inside_high": lambda column: run_trim_range(column, "inside", -1),
    "trim_outside_low": lambda column: run_trim_range(column, "outside", 1),
    "trim_outside_high": lambda column: run_trim_range(column, "outside", -1),
}


def parse_options(words):
    """--reltol-scale S and --workers N after the run's name; anything else fails."""
    options = {"scale": 1.0, "workers": None}
    if len(words) % 2:
        raise ValueError("an option lacks its value")
    for flag, value in zip(words[::2], words[1::2]):
        if flag == "--reltol-scale":
            options["scale"] = float(value)
        elif flag == "--workers" and value.isdigit() and int(value) > 0:
            options["workers"] = int(value)
        else:
            raise ValueError(f"unknown option {flag} {value}")
    return options


def main(argv):
    global WORKERS
    try:
        if len(argv) < 2 or argv[1] not in RUNS:
            raise ValueError("no run named")
        options = parse_options(argv[2:])
    except ValueError as error:
        print(f"bench: {error}", file=sys.stderr)
        print(f"usage: python3 -m vencol.bench {{{'|'.join(RUNS)}}} [--reltol-scale S] [--workers N]",
              file=sys.stderr)
        return 2
    if options["workers"]:
        WORKERS = options["workers"]
    try:
        reltol = f"{RELTOL.get(argv[1], float(SEARCH_RELTOL)) * options['scale']:.3g}"
        column = Column.from_environment(reltol)
        figures = RUNS[argv[1]](column)
        measure.print_figures(figures)
    except (MeasureError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
