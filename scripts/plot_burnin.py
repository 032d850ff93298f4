#!/usr/bin/env python3
"""Draws the delay spread before and after burn-in against K2 from reports/burnin_sweep.csv, beside the burn-in slides."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

# case study 2 of the burn-in slides
SLIDES_FRESH_PS = 10.3
SLIDES_AFTER_PS = 8.1
COLUMNS = ["k2_per_v", "hours", "sigma_fresh_ps", "sigma_after_ps"]


def read(path):
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise ValueError(f"{path}: no rows")
    missing = [column for column in COLUMNS if column not in rows[0]]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    try:
        return [{column: float(row[column]) for column in COLUMNS} for row in rows]
    except (TypeError, ValueError) as error:
        raise ValueError(f"{path}: garbled row ({error})")


def draw(source):
    rows = read(source)
    figure, axis = plt.subplots(figsize=(5, 3.5))
    for hours in sorted({row["hours"] for row in rows}):
        chosen = sorted((row for row in rows if row["hours"] == hours), key=lambda row: row["k2_per_v"])
        k2 = [row["k2_per_v"] for row in chosen]
        axis.plot(k2, [row["sigma_after_ps"] / row["sigma_fresh_ps"] for row in chosen], marker="o", label=f"after {hours:g} h")
    axis.axhline(SLIDES_AFTER_PS / SLIDES_FRESH_PS, color="grey", linestyle="--", label="slides, 4.5 h")
    axis.axhline(1.0, color="black", linewidth=0.8)
    axis.set_xlabel("K2 (1/V)")
    axis.set_ylabel("delay spread after / fresh")
    axis.legend(fontsize=8)
    figure.tight_layout()
    target = Path(source).with_suffix(".png")
    figure.savefig(target, dpi=110)
    plt.close(figure)
    return target


def main():
    source = sys.argv[1] if len(sys.argv) > 1 else "reports/burnin_sweep.csv"
    try:
        print(f"wrote {draw(source)}")
    except (ValueError, OSError) as error:
        sys.exit(str(error))


if __name__ == "__main__":
    main()
