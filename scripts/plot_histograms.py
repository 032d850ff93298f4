#!/usr/bin/env python3
"""Draws each histogram CSV of pufade paths --report as a PNG beside it, one bar a bin stacked by column."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


class Garbled(Exception):
    pass


def read(path):
    """Bin labels and, for each column (corner or edge), the counts over every class."""
    lines = path.read_text().splitlines()
    edges_line = next((line for line in lines if line.startswith("# edges ")), None)
    if edges_line is None:
        raise Garbled(f"{path}: no '# edges' line")
    try:
        edges = [float(value) for value in edges_line[len("# edges "):].split()]
    except ValueError as error:
        raise Garbled(f"{path}: bad edges ({error})")
    if len(edges) < 2:
        raise Garbled(f"{path}: fewer than two edges")

    rows = list(csv.reader(line for line in lines if not line.startswith("#")))
    header, body = rows[0], rows[1:]
    bins = len(edges) + 1
    if header[:3] != ["column", "class", "below"] or header[-1] != "above" or len(header) != bins + 2:
        raise Garbled(f"{path}: the header does not match {len(edges)} edges")
    if not body:
        raise Garbled(f"{path}: no rows")

    columns = {}
    for number, row in enumerate(body, start=3):
        if len(row) != bins + 2:
            raise Garbled(f"{path}:{number}: {len(row)} fields, not {bins + 2}")
        try:
            counts = [int(value) for value in row[2:]]
        except ValueError as error:
            raise Garbled(f"{path}:{number}: {error}")
        total = columns.setdefault(row[0], [0] * bins)
        for index, count in enumerate(counts):
            total[index] += count

    labels = [f"< {edges[0]:g}"] + [f"{low:g}" for low in edges[:-1]] + [f"> {edges[-1]:g}"]
    return labels, columns


def draw(path):
    labels, columns = read(path)
    figure, axis = plt.subplots(figsize=(8, 3.5))
    bottom = [0] * len(labels)
    for name, counts in sorted(columns.items()):
        axis.bar(range(len(labels)), counts, bottom=bottom, label=name)
        bottom = [low + count for low, count in zip(bottom, counts)]
    axis.set_xticks(range(len(labels)))
    axis.set_xticklabels(labels, rotation=60, fontsize=7)
    axis.set_xlabel("lower bin edge")
    axis.set_ylabel("count")
    axis.set_title(path.stem.replace("_", " "), fontsize=9)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    target = path.with_suffix(".png")
    figure.savefig(target, dpi=110)
    plt.close(figure)
    return target


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: plot_histograms.py FILE.csv...")
    try:
        for name in sys.argv[1:]:
            print(f"wrote {draw(Path(name))}")
    except (Garbled, OSError) as error:
        sys.exit(str(error))


if __name__ == "__main__":
    main()
