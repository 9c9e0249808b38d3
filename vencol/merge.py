"""Parallel fingers of an extracted netlist merged into one device each.

The extractor writes every finger of a transistor as a device of its own,
which multiplies the devices that every time step evaluates. Fingers that
share gate, bulk, model and length and join the same two nets are written
back as one device of the summed width, with ng fingers and the summed
junction areas and perimeters, so the mismatch draw follows the whole area
as it does in the schematic. Every other line is kept as it is.
"""

import re
import sys
from pathlib import Path

from vencol.measure import MeasureError

MOS = re.compile(r"^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+_[np]mos)\s+(.*)$", re.I)
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise MeasureError(f"merge: not a number: {text!r}")
    try:
        return float(match[1]) * SCALE.get(match[2], 1.0)
    except ValueError:
        raise MeasureError(f"merge: not a number: {text!r}") from None


def parameters(text):
    values = {}
    for word in text.split():
        key, equals, value = word.partition("=")
        if not equals:
            raise MeasureError(f"merge: a device parameter without a value: {word!r}")
        values[key.lower()] = value
    return values


def join_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def merge(text):
    """The netlist with its parallel fingers merged; returns (text, before, after)."""
    lines = join_lines(text)
    groups, order, out = {}, [], []
    before = 0
    for line in lines:
        match = MOS.match(line.strip())
        if not match:
            out.append(line)
            continue
        before += 1
        drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        if "l" not in values or "w" not in values:
            raise MeasureError(f"merge: a device without w or l: {line!r}")
        if number(values.get("m", "1")) != 1 or number(values.get("ng", "1")) != 1:
            raise MeasureError(f"merge: already a multiple device: {line!r}")
        key = (model.lower(), gate, bulk, frozenset((drain, source)), number(values["l"]))
        if key not in groups:
            groups[key] = {"nets": (drain, source), "model": model, "values": values,
                           "sums": dict.fromkeys(SUMMED, 0.0), "count": 0, "at": len(out)}
            order.append(key)
            out.append(None)
        group = groups[key]
        group["count"] += 1
        for name in SUMMED:
            group["sums"][name] += number(values.get(name, "0"))
    for index, key in enumerate(order):
        group = groups[key]
        drain, source = group["nets"]
        words = [f"Xm{index}", drain, key[1], source, key[2], group["model"]]
        words += [f"{name}={group['sums'][name]:.6g}" for name in SUMMED]
        words += [f"l={key[4]:.6g}", f"ng={group['count']}"]
        words += [f"{name}={value}" for name, value in group["values"].items()
                  if name not in (*SUMMED, "l", "ng", "m")]
        out[group["at"]] = " ".join(words)
    return "\n".join(out) + "\n", before, len(order)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m vencol.merge EXTRACTED MERGED", file=sys.stderr)
        return 2
    try:
        text = Path(argv[1]).read_text()
        merged, before, after = merge(text)
    except (OSError, MeasureError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    if before == 0:
        print(f"merge: no transistor in {argv[1]}", file=sys.stderr)
        return 1
    Path(argv[2]).parent.mkdir(parents=True, exist_ok=True)
    Path(argv[2]).write_text(f"* {argv[2]}: written by vencol/merge.py from {argv[1]}\n" + merged)
    print(f"merge: {before} fingers into {after} devices", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
