"""Plots the wake-up of the channel from the wakeup bench's node table: make plots."""

import pathlib
import sys

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

NAMES = ["OUT", "X", "ZO", "S", "RDY", "A1", "B", "C"]


def main(table, picture, title):
    data = numpy.loadtxt(table)
    time = data[:, 0] * 1e6
    trace = {name: data[:, 2 * index + 1] for index, name in enumerate(NAMES)}
    figure, axes = pyplot.subplots(3, 1, figsize=(6.4, 6.0), sharex=True)
    for axis, names in zip(axes, (["OUT", "S"], ["X", "ZO", "RDY"], ["A1", "B", "C"])):
        for name in names:
            axis.plot(time, trace[name], label=name, linewidth=1)
        axis.set_ylabel("V")
        axis.grid(alpha=0.3)
        axis.legend(loc="right", fontsize=8)
    axes[0].set_title(title, fontsize=9)
    axes[-1].set_xlabel("time (us), enable rises at 0.2 us")
    axes[-1].set_xlim(0, 3)
    figure.tight_layout()
    figure.savefig(picture, dpi=80)


if __name__ == "__main__":
    main(pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2]), sys.argv[3])
