"""Draws the datasheet's waveform plot from an array bench run.

python3 -m measure.plots RUN_FOLDER OUTPUT.png
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure.rawfile import RawError, read_raw  # noqa: E402

# the last write and the first four reads of the checkerboard
WINDOW_NS = (157.0, 187.5)

TRACES = [
    ("clock and wordlines", [("v(clk)", "CLK"), ("v(xdut.wle)", "wle"), ("v(xdut.wl0)", "wl0"),
                             ("v(xdut.wl1)", "wl1")]),
    ("precharge and sense enable", [("v(xdut.pcb)", "pcb"), ("v(xdut.sae)", "sae")]),
    ("bit 0 bitlines and mux outputs", [("v(xdut.bl0)", "bl0"), ("v(xdut.blb0)", "blb0"),
                                        ("v(xdut.bl1)", "bl1"), ("v(xdut.blb1)", "blb1"),
                                        ("v(xdut.dl0)", "dl0"), ("v(xdut.dlb0)", "dlb0")]),
    ("amplifier nodes and output", [("v(xdut.y0)", "y0"), ("v(xdut.yb0)", "yb0"), ("v(q0)", "Q0")]),
]


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 -m measure.plots RUN_FOLDER OUTPUT.png")
    run, output = Path(argv[1]), Path(argv[2])
    try:
        raw = read_raw(run / "array.raw")
        time_ns = raw["time"] * 1e9
        keep = (time_ns >= WINDOW_NS[0]) & (time_ns <= WINDOW_NS[1])
        figure, axes = plt.subplots(len(TRACES), 1, sharex=True, figsize=(7.5, 7.5))
        for axis, (title, traces) in zip(axes, TRACES):
            for name, label in traces:
                axis.plot(time_ns[keep], raw[name][keep], label=label, linewidth=0.9)
            axis.set_title(title, fontsize=9)
            axis.set_ylabel("V", fontsize=8)
            axis.legend(fontsize=7, loc="right", ncol=2)
            axis.tick_params(labelsize=7)
    except (RawError, KeyError) as error:
        sys.exit(f"plots: {error}")
    axes[-1].set_xlabel("time (ns)", fontsize=8)
    figure.suptitle(f"array bench, {run.name}: last write, then reads of words 0, 1, 3, 2, 4",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main(sys.argv)
