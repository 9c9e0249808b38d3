"""Datasheet plots from the records of a signoff run.

Writes doc/ramp.png and doc/wake.png from build/signoff/vencol/spec, or from
the spec folder given as the argument.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from vencol import post  # noqa: E402
from vencol.reads import read_log  # noqa: E402

CORNERS = (("tt", 27.0), ("ss_cold", -20.0), ("ff_hot", 85.0))
SPEC = Path("build/signoff/vencol/spec")


def bench_records(bench, corner, spec=SPEC):
    records, trim = read_log(Path(spec) / bench / corner / "reads.log")
    return records[trim["after"]:]


def plot_ramp(path, spec=SPEC):
    figure, (transfer, residual) = plt.subplots(2, 1, figsize=(6, 6), sharex=True)
    for corner, temp in CORNERS:
        records = bench_records("ramp", corner, spec)
        current = np.array([post.PIXEL_BIAS * post.pixel_conductance(temp) * r["dg"] for r in records])
        out = np.array([r["out"] for r in records])
        zero = out[np.argmin(np.abs(current))]
        keep = np.abs(out - zero) <= 0.15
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
    figure.suptitle("CDS transfer, ramp bench, extracted core")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def plot_wake(path, spec=SPEC, corner="tt"):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    records = bench_records("wake", corner, spec)
    for code in sorted({r["code"] for r in records}):
        group = [r for r in records if r["code"] == code and 5 <= r["twake"] <= 30]
        reference = [r for r in records if r["code"] == code and r["twake"] == 200][-1]["out"]
        axis.plot([r["twake"] * 0.1 for r in group],
                  [(r["out"] - reference) * 1e3 for r in group], "o-", label=f"code {code:+.0f}")
    axis.axhspan(-1, 1, color="0.9")
    axis.set_xlabel("wake (us)")
    axis.set_ylabel("read - settled read (mV)")
    axis.set_title(f"wake bench, {corner}, extracted core")
    axis.legend()
    axis.grid(True)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main(argv):
    spec = argv[1] if len(argv) > 1 else SPEC
    print("plots: ramp", flush=True)
    plot_ramp("doc/ramp.png", spec)
    print("plots: wake", flush=True)
    plot_wake("doc/wake.png", spec)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
