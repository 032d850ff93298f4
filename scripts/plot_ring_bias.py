#!/usr/bin/env python3
"""Plots f0 and R_D of the ring against body bias from reports/ring_bias.csv."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"{path}: no rows")
    try:
        return {key: [float(row[key]) for row in rows] for key in rows[0]}
    except (KeyError, ValueError) as error:
        sys.exit(f"{path}: garbled row ({error})")


def main():
    source = Path(sys.argv[1] if len(sys.argv) > 1 else "reports/ring_bias.csv")
    data = read(source)
    vbs = data["vbs_v"]

    figure, axis = plt.subplots(figsize=(5, 3.5))
    axis.plot(vbs, data["f0_mhz"], "o-")
    axis.set_xlabel("Vbs (V), forward positive")
    axis.set_ylabel("f0 (MHz)")
    axis.set_title("Fresh ring frequency (counterpart of Fig. 8)")
    axis.grid(True)
    figure.tight_layout()
    figure.savefig(source.with_name("ring_bias_f0.png"), dpi=100)

    figure, axis = plt.subplots(figsize=(5, 3.5))
    axis.plot(vbs, data["rd_pct"], "o-", label="pufade ring")
    axis.plot(vbs, data["table_ii_rd_pct"], "s", label="Table II")
    axis.set_xlabel("Vbs (V), forward positive")
    axis.set_ylabel("R_D at 1,000 s (%)")
    axis.set_title("Degradation rate (counterpart of Fig. 9)")
    axis.grid(True)
    axis.legend()
    figure.tight_layout()
    figure.savefig(source.with_name("ring_bias_rd.png"), dpi=100)


if __name__ == "__main__":
    main()
