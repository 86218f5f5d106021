#!/usr/bin/env python3
# ------------------------------------------------------------------------
# plot_gain.py   gain against frequency and Vb from a gain_sweep run
# ------------------------------------------------------------------------

import argparse
import re
import sys
import tempfile
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Plot a gain_sweep run.")
    parser.add_argument("folder", type=Path, help="run folder of the gain_sweep bench")
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--title", default="")
    parser.add_argument("--model", type=Path, help="model parameters fitted at the same corner (forvel_model.par)")
    args = parser.parse_args()

    log = (args.folder / "run.log").read_text()
    summary = re.findall(r"vb (\S+) V: gain at 1 MHz (\S+), bandwidth (\S+) Hz", log)
    files = sorted(args.folder.glob("gain_sweep_*.dat"), key=lambda path: int(path.stem.split("_")[-1]))
    if not summary or len(summary) != len(files):
        sys.exit(f"{args.folder}: {len(summary)} summary lines for {len(files)} sweep files")

    figure, (response, control) = plt.subplots(1, 2, figsize=(9, 3.6))
    shades = plt.get_cmap("viridis")(numpy.linspace(0, 0.9, len(files)))
    for (vb, _, _), path, shade in zip(summary, files, shades):
        table = numpy.loadtxt(path, ndmin=2)
        response.semilogx(table[:, 0], 20 * numpy.log10(table[:, 1]), linewidth=1, color=shade,
                          label=f"{float(vb):.2f} V")
    response.set_xlabel("frequency (Hz)")
    response.set_ylabel("gain (dB)")
    response.set_ylim(-10, 25)
    response.grid(True, which="both", linewidth=0.3)
    response.legend(fontsize=6, ncol=2, title="Vb", title_fontsize=7)

    vb, gain, bandwidth = (numpy.array(column, dtype=float) for column in zip(*summary))
    control.plot(vb, gain, "o-", markersize=3, label="transistors")
    if args.model:
        sys.path.insert(0, str(Path(__file__).resolve().parent))
        import model
        vdd = model.corner_supply(args.model)
        with tempfile.TemporaryDirectory() as folder:
            gains, _ = model.run_model(Path(folder), args.model.resolve(),
                                       [(vdd, value, 0, 0, 1e6) for value in vb])
        control.plot(vb, gains, "-", color="tab:green", linewidth=1, label="model")
        control.legend(fontsize=7, loc="upper left")
    control.set_xlabel("Vb (V)")
    control.set_ylabel("gain")
    control.grid(True, linewidth=0.3)
    other = control.twinx()
    other.plot(vb, bandwidth / 1e6, "s--", color="tab:red", markersize=3)
    other.set_ylabel("-3 dB bandwidth (MHz)", color="tab:red")
    other.set_yscale("log")
    other.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    other.yaxis.set_minor_formatter(matplotlib.ticker.FormatStrFormatter("%g"))

    figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=110)


if __name__ == "__main__":
    main()
