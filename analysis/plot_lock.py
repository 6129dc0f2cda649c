"""Lock transient plot: vctrl and phase error of the injection and PLL runs of one loop bench run."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from analysis import rawfile  # noqa: E402
from analysis.loop import FREF, Run, injection_errors, pll_errors  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the loop bench's run folder, holding ilcm/ and pll/")
    parser.add_argument("output", type=Path)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--n", type=int, default=8)
    args = parser.parse_args(argv)

    runs = {name: Run(name, rawfile.read(args.folder / name / "out.raw"), 0.0) for name in ("ilcm", "pll")}
    starts = json.loads((args.folder / "starts.json").read_text())
    figure, axes = plt.subplots(2, 2, figsize=(8, 5), sharex="col")

    # INJECTION RUN
    data = runs["ilcm"].data
    t = data["time"] * 1e6
    axes[0, 0].plot(t, data["v(xtop.vctrl)"] * 1e3, lw=0.6, label="vctrl")
    axes[0, 0].plot(t, data["v(xtop.vc1)"] * 1e3, lw=1.0, label="vc1")
    axes[0, 0].set_ylabel("mV")
    axes[0, 0].set_title(f"Injection with tracking, N = {args.n}")
    axes[0, 0].legend(fontsize=7)
    edges, errors, _ = injection_errors(runs["ilcm"], args.vdd, starts["ilcm"], 1 / (args.n * FREF))
    axes[1, 0].plot(edges * 1e6, errors * 1e12, "o-", ms=2, lw=0.8)
    axes[1, 0].set_ylabel("stage 0 crossing to samp (ps)")
    axes[1, 0].set_xlabel("time (us)")

    # PLL RUN
    data = runs["pll"].data
    t = data["time"] * 1e6
    axes[0, 1].plot(t, data["v(xtop.vctrl)"] * 1e3, lw=0.6, label="vctrl")
    axes[0, 1].plot(t, data["v(xtop.vc1)"] * 1e3, lw=1.0, label="vc1")
    axes[0, 1].set_title("PLL, reference phase step")
    axes[0, 1].legend(fontsize=7)
    edges, errors = pll_errors(runs["pll"], args.vdd, starts["pll"])
    axes[1, 1].plot(edges * 1e6, errors * 1e12, "o-", ms=2, lw=0.8)
    axes[1, 1].set_ylabel("div to refclk (ps)")
    axes[1, 1].set_xlabel("time (us)")

    for axis in axes.flat:
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
