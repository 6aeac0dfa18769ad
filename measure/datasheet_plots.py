"""Draws the datasheet's plots from a signoff run of the macro's configuration.

python3 -m measure.datasheet_plots RUN_FOLDER DOC_FOLDER
"""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sn_fp_hot", "fn_sp_cold"]
SUPPLIES = [("1v60", 1.6), ("1v80", 1.8), ("1v95", 1.95)]
FIGURE = re.compile(r"^([a-z0-9_]+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$")


class PlotError(Exception):
    pass


def row_values(run, row):
    """Value of a specification row at each corner, from the run's values.csv."""
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    found = {}
    with path.open() as table:
        for record in csv.DictReader(table):
            if record["row"] == row and record["where"] in CORNERS:
                found[record["where"]] = float(record["value"])
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise PlotError(f"{path} has no {row} at {', '.join(missing)}")
    return found


def bench_figures(run, bench, corner):
    """Figures that a command bench printed at one corner."""
    path = run / "spec" / bench / corner / "command.log"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def figure_of(figures, name, where):
    if name not in figures:
        raise PlotError(f"{where} printed no {name}")
    return figures[name]


def access_plot(run, output):
    access = row_values(run, "read_access")
    figure, axis = plt.subplots(figsize=(5.5, 3.0))
    axis.bar(CORNERS, [access[corner] for corner in CORNERS], color="tab:blue")
    axis.axhline(4.0, color="tab:red", linestyle="--", linewidth=1, label="limit, 4.0 ns")
    axis.axhline(2.5, color="tab:gray", linestyle=":", linewidth=1, label="stretch at tt, 2.5 ns")
    for index, corner in enumerate(CORNERS):
        axis.text(index, access[corner] + 0.05, f"{access[corner]:.2f}", ha="center", fontsize=8)
    axis.set_ylabel("read access (ns)", fontsize=8)
    axis.set_ylim(0, 4.5)
    axis.tick_params(labelsize=8)
    axis.legend(fontsize=7, loc="upper right")
    axis.set_title("CLK to Q, whole macro with the extracted slice", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def model_plot(run, output):
    model, transistors = [], []
    for corner in CORNERS:
        figures = bench_figures(run, "model", corner)
        where = f"model bench at {corner}"
        model.append(figure_of(figures, "bl_diff_model_mv", where))
        transistors.append(figure_of(figures, "bl_diff_transistor_mv", where))
    positions = range(len(CORNERS))
    figure, axis = plt.subplots(figsize=(5.5, 3.0))
    axis.bar([p - 0.2 for p in positions], transistors, width=0.4, label="transistors (column read)")
    axis.bar([p + 0.2 for p in positions], model, width=0.4, label="model")
    axis.axhline(90, color="tab:red", linestyle="--", linewidth=1, label="floor, 90 mV")
    axis.set_xticks(list(positions), CORNERS)
    axis.set_ylabel("differential at sae (mV)", fontsize=8)
    axis.set_ylim(0, 1.35 * max(model + transistors))
    axis.tick_params(labelsize=8)
    axis.legend(fontsize=7, loc="upper center", ncol=3)
    axis.set_title("Data-line differential at sense enable, model against transistors", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def failure_plot(run, output):
    figure, axis = plt.subplots(figsize=(5.5, 3.0))
    for corner in CORNERS:
        figures = bench_figures(run, "model", corner)
        where = f"model bench at {corner}"
        values = [figure_of(figures, f"fail_macro_log10_{tag}", where) for tag, _ in SUPPLIES]
        axis.plot([vdd for _, vdd in SUPPLIES], values, marker="o", label=corner)
    axis.set_xlabel("VDD (V)", fontsize=8)
    axis.set_ylabel("log10 P(macro fails a read)", fontsize=8)
    axis.tick_params(labelsize=8)
    axis.legend(fontsize=7)
    axis.set_title("Read failure probability of the 256 bits, model", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 -m measure.datasheet_plots RUN_FOLDER DOC_FOLDER")
    run, doc = Path(argv[1]), Path(argv[2])
    try:
        access_plot(run, doc / "access_corners.png")
        model_plot(run, doc / "model_against_transistors.png")
        failure_plot(run, doc / "failure_against_vdd.png")
    except PlotError as error:
        sys.exit(f"datasheet_plots: {error}")


if __name__ == "__main__":
    main(sys.argv)
