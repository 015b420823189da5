"""Datasheet curves from a converter bench's raw file"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import raw  # noqa: E402

PANELS = [
    ("VOUT (V)", ["v(vout)"]),
    ("VTOP (V)", ["v(xdut.vtop)"]),
    ("logic (V)", ["v(ready)", "v(en)"]),
]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_run")
    parser.add_argument("raw", help="raw file of a regulate, loadstep or startup run")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--title", required=True, help="run named in the title: bench, corner, view")
    args = parser.parse_args(argv)

    # read the run
    print(f"plot_run: reading {args.raw}", file=sys.stderr)
    plot = raw.read_tran(args.raw)
    time_us = plot.time * 1e6

    # draw one panel a signal group
    figure, axes = plt.subplots(len(PANELS), 1, figsize=(7, 5), sharex=True)
    for axis, (label, names) in zip(axes, PANELS):
        for name in names:
            axis.plot(time_us, plot[name], linewidth=0.8, label=name[2:-1].replace("xdut.", ""))
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
        if len(names) > 1:
            axis.legend(fontsize=7, loc="upper right")
    axes[0].set_title(args.title, fontsize=9)
    axes[-1].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(args.png, dpi=80)
    print(f"plot_run: wrote {args.png}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
