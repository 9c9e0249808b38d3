"""Read records that the column benches print."""

import queue
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

from vencol.measure import MeasureError

# reads beyond this level of out - vclamp may be clipped, volts
FULL_SCALE = 0.15

RECORD = re.compile(
    r"^read: index (?P<index>\d+) code (?P<code>\S+) dg (?P<dg>\S+) dgb (?P<dgb>\S+)"
    r" twake (?P<twake>\S+) tint (?P<tint>\S+) out (?P<out>\S+)\s*$")
TRIM = re.compile(r"^trim: code (?P<code>\S+) out (?P<out>\S+)\s*$")


def _number(text, line):
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"not a number in a read record: {line!r}") from None


def parse_record(line):
    """One read record; a garbled one fails."""
    match = RECORD.match(line.strip())
    if not match:
        raise MeasureError(f"garbled read record: {line!r}")
    record = {key: _number(value, line) for key, value in match.groupdict().items()}
    record["index"] = int(record["index"])
    return record


def format_record(record):
    return (f"read: index {record['index']} code {int(record['code'])} dg {record['dg']!r}"
            f" dgb {record['dgb']!r} twake {int(record['twake'])} tint {int(record['tint'])}"
            f" out {record['out']!r}")


def parse_log(text):
    """Return the read records and the trim result found in a run log."""
    records = []
    trim = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("read:"):
            records.append(parse_record(line))
        elif line.startswith("trim:"):
            match = TRIM.match(line)
            if not match:
                raise MeasureError(f"garbled trim record: {line!r}")
            trim = {key: _number(value, line) for key, value in match.groupdict().items()}
            # the search's reads are the ones before its result
            trim["after"] = len(records)
    indices = [record["index"] for record in records]
    if indices != list(range(len(records))):
        raise MeasureError(f"read records out of order or missing: {indices}")
    return records, trim


def read_log(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return parse_log(handle.read())
    except FileNotFoundError:
        raise MeasureError(f"no run log at {path}") from None


def describe(record, searched):
    """A read record in words and millivolts, as a read of the search or of the bench."""
    level = f"{1e3 * record['out']:+.2f} mV"
    if abs(record["out"]) > FULL_SCALE:
        level += " (beyond full scale)"
    code = f"code {int(record['code']):+d}"
    if record["tint"] != 40:
        code += f", tint {int(record['tint'])}"
    if record["dgb"]:
        code += f", blind step {100 * record['dgb']:+.2f} %"
    if not searched:
        return f"search read {record['index']} at {code}: {level}"
    if record["dg"] == 0:
        pixel = "zero pixel"
    else:
        pixel = ("+delta" if record["dg"] > 0 else "-delta") + f" pixel (dg {record['dg']:+.3g})"
    return f"{pixel} at {code}: {level}"


class Follower:
    """Prints the read records of the command logs under a run folder as they grow."""

    def __init__(self, folder, since):
        self.folder = Path(folder)
        self.since = since
        self.files = {}
        self.unparsed = []

    def poll(self, write=print):
        for path in sorted(self.folder.glob("spec/*/*/command.log")):
            try:
                stat = path.stat()
            except FileNotFoundError:
                continue
            # a log left by an earlier run is skipped until this run rewrites it
            if stat.st_mtime < self.since:
                continue
            state = self.files.setdefault(path, {"inode": stat.st_ino, "offset": 0, "searched": False})
            if state["inode"] != stat.st_ino or stat.st_size < state["offset"]:
                state.update(inode=stat.st_ino, offset=0, searched=False)
            with open(path, "rb") as handle:
                handle.seek(state["offset"])
                chunk = handle.read()
            # take whole lines only; a line still being written waits for the next poll
            end = chunk.rfind(b"\n") + 1
            state["offset"] += end
            where = f"{path.parent.parent.name} {path.parent.name}"
            for line in chunk[:end].decode("utf-8", "replace").splitlines():
                self.show(where, line.strip(), state, write)

    def show(self, where, line, state, write):
        try:
            if line.startswith("read:"):
                write(f"{where}: {describe(parse_record(line), state['searched'])}")
            elif line.startswith("trim:"):
                match = TRIM.match(line)
                if not match:
                    raise MeasureError(f"garbled trim record: {line!r}")
                state["searched"] = True
                write(f"{where}: trim code found: {int(float(match['code'])):+d},"
                      f" reading {1e3 * _number(match['out'], line):+.2f} mV")
        except MeasureError as error:
            self.unparsed.append(line)
            write(f"{where}: {error}")


def follow(folder, command, interval=0.5, write=print):
    """Runs command, printing each read under folder as it ends, then the command's own output.

    Returns the command's exit code, or 1 when a record could not be read.
    """
    since = time.time() - 1.0
    follower = Follower(folder, since)
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True, errors="replace")
    lines = queue.Queue()

    def pump():
        for line in process.stdout:
            lines.put(line.rstrip("\n"))
        lines.put(None)

    threading.Thread(target=pump, daemon=True).start()

    # Each line of the command is held until the logs are read up to it, so
    # that its verdict comes after the last read.
    done = False
    while not done:
        try:
            line = lines.get(timeout=interval)
        except queue.Empty:
            follower.poll(write)
            continue
        follower.poll(write)
        if line is None:
            done = True
        else:
            write(line)
    returncode = process.wait()
    if follower.unparsed and returncode == 0:
        return 1
    return returncode


def main(argv):
    if len(argv) < 5 or argv[1] != "follow" or argv[3] != "--":
        print("usage: python3 -m vencol.reads follow RUN_FOLDER -- COMMAND ...", file=sys.stderr)
        return 2
    try:
        return follow(argv[2], argv[4:], write=lambda text: print(text, flush=True))
    except OSError as error:
        print(f"follow: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
