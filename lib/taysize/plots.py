import argparse
import csv
import math
import sys

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

# Small enough to commit, about 25 kB each
SIZE = (5.0, 3.2)
DPI = 100


class PlotError(Exception):
    pass


def read_rows(path, columns):
    """The rows of a CSV file with exactly the given header, every field a finite number."""
    try:
        with open(path, newline="") as file:
            lines = list(csv.reader(file))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    if not lines or lines[0] != columns:
        raise PlotError(f"{path}: the header is not {','.join(columns)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(columns) or not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}:{number}: cannot read {','.join(fields)!r}")
        rows.append(values)
    if not rows:
        raise PlotError(f"{path} holds no value")
    return rows


def offset(rows, title, limit):
    values = [row[0] for row in rows]
    if len(values) < 2:
        raise PlotError("a histogram needs two samples or more")
    figure, axes = pyplot.subplots(figsize=SIZE)
    axes.hist(values, bins=10, color="tab:blue", edgecolor="black")
    for bound in (-limit, limit):
        axes.axvline(bound, color="black", linestyle=":")
    axes.set_xlabel("offset (mV)")
    axes.set_ylabel("samples")
    axes.set_title(title, fontsize=10)
    return figure


def supply(rows, title, limit):
    temperatures = sorted({row[0] for row in rows})
    figure, axes = pyplot.subplots(figsize=SIZE)
    for temperature in temperatures:
        points = sorted((row[1], row[2]) for row in rows if row[0] == temperature)
        axes.plot([point[0] for point in points], [point[1] for point in points],
                  marker="o", label=f"{temperature:g} C")
    axes.axhline(limit, color="black", linestyle=":")
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("delay (ps)")
    axes.set_title(title, fontsize=10)
    axes.grid(True)
    axes.legend(fontsize=8)
    return figure


KINDS = {
    "offset": (["offset_mv"], offset),
    "supply": (["temperature", "vdd", "delay_ps"], supply),
}


def main(arguments):
    parser = argparse.ArgumentParser(description="Plots of the datasheet from CSV files")
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("csv")
    parser.add_argument("png")
    parser.add_argument("--title", required=True)
    parser.add_argument("--limit", type=float, required=True)
    options = parser.parse_args(arguments)
    columns, draw = KINDS[options.kind]
    try:
        figure = draw(read_rows(options.csv, columns), options.title, options.limit)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    # No date or version in the file, so that a run again writes the same bytes
    figure.savefig(options.png, dpi=DPI, bbox_inches="tight", metadata={"Software": None})
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
