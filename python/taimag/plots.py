import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot

from taimag import bitstream

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")
SIZE = (5.0, 3.2)
RESOLUTION = 100
FULL_SCALE_MV = 18
PLOTTED_MV = 15


class PlotError(Exception):
    pass


def read_columns(path):
    try:
        names, table = bitstream.read_table(path)
    except bitstream.BitstreamError as error:
        raise PlotError(str(error))
    return {name: list(table[:, index]) for index, name in enumerate(names)}


def find(runs, *parts):
    paths = [os.path.join(run, "spec", *parts) for run in runs]
    found = [path for path in paths if os.path.isfile(path)]
    if len(found) != 1:
        raise PlotError(f"{os.path.join(*parts)}: {len(found)} copies in the run folders")
    return found[0]


def printed(path, name):
    with open(path) as handle:
        found = [line.split("=")[1] for line in handle if line.split("=")[0].strip() == name]
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} lines of {name}")
    return float(found[0])


def save(figure, folder, name):
    path = os.path.join(folder, name)
    figure.tight_layout()
    figure.savefig(path, dpi=RESOLUTION)
    pyplot.close(figure)
    print(f"wrote {path}")


def noise_density(runs, folder):
    figure, axes = pyplot.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = read_columns(find(runs, "noise", corner, "noise_density.data"))
        axes.loglog(data["frequency"], [value * 1e9 for value in data["inoise_spectrum"]], label=corner)
    axes.axvspan(175e3, 225e3, color="0.85")
    axes.axhline(30, color="k", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.set_title("CFIA input-referred noise, choppers static")
    axes.legend(fontsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, folder, "noise_density.png")


def model_spectrum(runs, folder):
    data = read_columns(find(runs, "model", "slow_hot", "model_spectrum.data"))
    figure, axes = pyplot.subplots(figsize=SIZE)
    axes.semilogx(data["frequency"], data["power_dbfs"], linewidth=0.5)
    axes.axvline(25e3, color="k", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS per bin)")
    axes.set_title("model bitstream at -6 dBFS, slow_hot")
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, folder, "model_spectrum.png")


def mean_input(runs, folder):
    figure, axes = pyplot.subplots(figsize=SIZE)
    for corner in ("tt", "slow_hot"):
        data = read_columns(find(runs, "model", corner, "model_transfer.data"))
        pairs = [(x, 100 * (y - x / FULL_SCALE_MV)) for x, y in zip(data["input_mv"], data["mean"])
                 if abs(x) <= PLOTTED_MV]
        line, = axes.plot([x for x, _ in pairs], [y for _, y in pairs], label=f"model, {corner}")
        inputs = [9 * sign for sign in (1, -1)]
        transistors = [printed(find(runs, "modulator", f"{corner}_polarity_{sign}", "command.log"), "err_pct")
                       for sign in (1, -1)]
        axes.plot(inputs, transistors, "o", color=line.get_color(), label=f"transistors, {corner}")
    axes.axhspan(-3, 3, color="0.9", zorder=0)
    axes.set_xlabel("bridge output (mV)")
    axes.set_ylabel("mean error (%FS)")
    axes.set_title("bitstream mean error against input")
    axes.legend(fontsize=6)
    axes.grid(True, linewidth=0.3)
    save(figure, folder, "mean_input.png")


def test_counts(runs, folder):
    # a run that stopped prints no count, and signoff then leaves the whole row out of values.csv
    logs = [find(runs, "testmode", corner, "run.log") for corner in CORNERS]
    figure, axes = pyplot.subplots(figsize=SIZE)
    for offset, (name, target) in enumerate((("count_short", 128), ("count_step", 160))):
        counts = []
        for log in logs:
            with open(log) as handle:
                stopped = "transient stopped at" in handle.read()
            counts.append(float("nan") if stopped else printed(log, name))
        positions = [index + 0.2 * (2 * offset - 1) for index in range(len(CORNERS))]
        axes.bar(positions, counts, width=0.4, label=name)
        for position, count in zip(positions, counts):
            if math.isnan(count):
                axes.text(position, 102, "no count", rotation=90, fontsize=6, ha="center")
        axes.axhspan(target - 5, target + 5, color="0.85", zorder=0)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylim(100, 180)
    axes.set_ylabel("ones in 256 clocks")
    axes.set_title("production test counts")
    axes.legend(fontsize=7)
    save(figure, folder, "test_counts.png")


def main(arguments):
    if len(arguments) < 2:
        print("usage: python -m taimag.plots OUTPUT_FOLDER RUN_FOLDER [RUN_FOLDER ...]", file=sys.stderr)
        return 2
    folder, runs = arguments[0], arguments[1:]
    try:
        for plot in (noise_density, model_spectrum, mean_input, test_counts):
            plot(runs, folder)
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
