import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from analysis import rawfile  # noqa: E402
from analysis.loop import Run, injection_errors, pll_errors  # noqa: E402


def load(folder, name):
    return Run(name, rawfile.read(folder / name / "out.raw"), {}, 0.0)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lock transients of one run of the loop bench.")
    parser.add_argument("folder", type=Path, help="the loop bench's run folder, holding ilcm/, settle/ and pll/")
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)

    record = json.loads((args.folder / "run.json").read_text())
    starts = record["starts"]
    vdd = record["vdd"]
    figure, axes = plt.subplots(2, 2, figsize=(8, 5), sharex="col")

    # INJECTION RUN
    run = load(args.folder, "ilcm")
    t = run.data["time"] * 1e6
    axes[0, 0].plot(t, run.data["v(xtop.vctrl)"] * 1e3, lw=0.6, label="vctrl")
    axes[0, 0].plot(t, run.data["v(xtop.vc1)"] * 1e3, lw=1.0, label="vc1")
    axes[0, 0].axhline(record["balance"] * 1e3, color="k", lw=0.5, ls=":", label="balance")
    axes[0, 0].set_ylabel("mV")
    axes[0, 0].set_title(f"Injection with tracking, N = {record['n']}")
    axes[0, 0].legend(fontsize=7)
    injection = injection_errors(run, vdd, starts["ilcm"], record["edge"], record["lock_offset"])
    axes[1, 0].plot(injection.ref * 1e6, injection.errors * 1e12, "o-", ms=2, lw=0.8)
    axes[1, 0].set_ylabel("stage 0 before the pulse (ps)")
    axes[1, 0].set_xlabel("time (us)")

    # PLL RUNS
    run = load(args.folder, "settle")
    t = run.data["time"] * 1e6
    axes[0, 1].plot(t, run.data["v(xtop.vctrl)"] * 1e3, lw=0.6, label="vctrl")
    axes[0, 1].plot(t, run.data["v(xtop.vc1)"] * 1e3, lw=1.0, label="vc1")
    axes[0, 1].set_title("PLL, reference phase step")
    axes[0, 1].legend(fontsize=7)
    edges, errors = pll_errors(run, vdd, starts["settle"] - 1e-9, div="v(div)")
    axes[1, 1].plot(edges * 1e6, errors * 1e12, "o-", ms=2, lw=0.8, label="settling run")
    run = load(args.folder, "pll")
    edges, errors = pll_errors(run, vdd, starts["pll"] - 1e-9)
    axes[1, 1].plot((edges - starts["pll"] + starts["settle"]) * 1e6, errors * 1e12, "s", ms=3,
                    label="ten-cycle run, transistors")
    axes[1, 1].set_ylabel("div to refclk (ps)")
    axes[1, 1].set_xlabel("time (us)")
    axes[1, 1].legend(fontsize=7)

    for axis in axes.flat:
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
