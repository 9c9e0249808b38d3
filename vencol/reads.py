"""Read records that the column benches print."""

import re

from vencol.measure import MeasureError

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
