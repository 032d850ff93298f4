#!/usr/bin/env python3
"""Refits Eq. 4 and Eq. 6 with lmfit and compares every parameter with pufade's own fits."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

try:
    import lmfit
    import numpy as np
except ImportError as error:
    sys.exit(
        f"second_opinion: {error.name} is missing from {sys.executable}; "
        "install lmfit and numpy into a virtual environment (python3 -m venv build/venv, "
        "then build/venv/bin/pip install lmfit numpy)"
    )

ROOT = Path(__file__).resolve().parent.parent
TOLERANCE = 0.01
LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


class Failure(Exception):
    pass


def read_table(path, columns):
    """Same rules as pufade's table reader"""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise Failure(f"cannot read {path}: {error}") from None

    header = ",".join(columns)
    rows = []
    seen_header = False
    for number, line in enumerate(lines, start=1):
        if line.startswith("#"):
            continue
        if not seen_header:
            if line.strip() != header:
                raise Failure(f"{path}, line {number}: expected the header {header!r}, got {line!r}")
            seen_header = True
            continue
        cells = [cell.strip() for cell in line.split(",")]
        if len(cells) != len(columns):
            raise Failure(f"{path}, line {number}: {len(cells)} fields under {len(columns)} columns")
        try:
            row = [float(cell) for cell in cells]
        except ValueError:
            raise Failure(f"{path}, line {number}: {line!r} is not all numbers") from None
        if not all(math.isfinite(value) for value in row):
            raise Failure(f"{path}, line {number}: {line!r} holds a value that is not finite")
        rows.append(row)
    if not seen_header:
        raise Failure(f"{path}: no header line {header!r}")
    return rows


def ring_points(path, max_stress_s):
    rows = read_table(path, ["stress_s", "frequency_hz"])
    if not rows or rows[0][0] != 0.0:
        raise Failure(f"{path}: the first point must be the fresh ring at stress 0")
    aged = rows[1:]
    if any(t <= 0.0 for t, _ in aged):
        raise Failure(f"{path}: a stress time after the fresh point is not positive")
    aged = [(t, f) for t, f in aged if t <= max_stress_s]
    return rows[0][1], np.array([t for t, _ in aged]), np.array([f for _, f in aged])


def checked(result, what):
    if not result.success:
        raise Failure(f"lmfit did not converge on {what}: {result.message}")
    return {name: parameter.value for name, parameter in result.params.items()}


def fit_eq4(t, f, f0, hold_f0):
    model = lmfit.Model(lambda t, a, b, f0: a * t**b + f0, independent_vars=["t"])
    params = model.make_params(b=1.0 / 6.0, f0=f0)
    params["a"].set(value=(f[-1] - f0) / t[-1] ** (1.0 / 6.0))
    params["f0"].set(vary=not hold_f0)
    what = "Eq. 4 with f0 held" if hold_f0 else "Eq. 4 with all three free"
    return checked(model.fit(f, params, t=t), what)


def fit_eq6(vbs, rd, start):
    model = lmfit.Model(lambda vbs, k, l, m: k * np.exp(l * vbs) + m, independent_vars=["vbs"])
    params = model.make_params(k=start["k"], l=start["l"], m=start["m"])
    return checked(model.fit(rd, params, vbs=vbs), "Eq. 6")


def run_pufade(pufade, arguments):
    command = [str(pufade), *arguments]
    try:
        done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    except OSError as error:
        raise Failure(f"cannot run {pufade}: {error}; build it with cargo build --release") from None
    if done.returncode != 0:
        raise Failure(f"{' '.join(command)} exited with {done.returncode}:\n{done.stderr}")

    figures = {}
    for line in done.stdout.splitlines():
        match = LINE.match(line)
        if not match:
            raise Failure(f"{' '.join(command)} printed a line that is not 'name = value': {line!r}")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise Failure(f"{' '.join(command)} printed {line!r}, whose value is not a number") from None
    return figures


def compare(ours, theirs):
    """(parameter, pufade, lmfit, relative difference) rows"""
    rows = []
    for name, value in theirs.items():
        if name not in ours:
            raise Failure(f"pufade printed no {name}")
        mine = ours[name]
        if value == mine:
            difference = 0.0
        elif value == 0.0:
            difference = math.inf
        else:
            difference = abs(mine - value) / abs(value)
        rows.append((name, mine, value, difference))
    return rows


def disagreements(rows, tolerance=TOLERANCE):
    return [row for row in rows if not row[3] <= tolerance]


def second_opinion(points_csv, pufade, table_ii, table_iii, max_stress_s):
    f0, t, f = ring_points(points_csv, max_stress_s)
    if len(t) < 4:
        raise Failure(f"{points_csv}: {len(t)} aged points, Eq. 4 with all three free needs at least 4")
    held = fit_eq4(t, f, f0, hold_f0=True)
    free = fit_eq4(t, f, f0, hold_f0=False)
    eq4 = {**held, **{f"{name}_free": value for name, value in free.items()}}

    forward = [(vbs, rd) for vbs, rd in read_table(table_ii, ["vbs_v", "rd_pct"]) if vbs >= 0.0]
    paper = read_table(table_iii, ["k", "l", "m"])
    if len(paper) != 1:
        raise Failure(f"{table_iii}: {len(paper)} rows of k, l and m, expected one")
    start = dict(zip(["k", "l", "m"], paper[0]))
    eq6 = fit_eq6(np.array([v for v, _ in forward]), np.array([r for _, r in forward]), start)

    arguments = ["fit-eq4", str(points_csv)]
    if math.isfinite(max_stress_s):
        arguments += ["--max-stress-s", repr(max_stress_s)]
    ours_eq4 = run_pufade(pufade, arguments)
    ours_eq6 = run_pufade(pufade, ["eq6", "--table-ii", str(table_ii), "--table-iii", str(table_iii)])
    if ours_eq6.get("points") != len(forward):
        raise Failure(f"pufade eq6 fitted {ours_eq6.get('points')} points, lmfit {len(forward)}")

    return compare(ours_eq4, eq4) + compare(ours_eq6, eq6)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("points", type=Path, help="ring_points.csv of the ring bench (stress_s,frequency_hz)")
    parser.add_argument("--pufade", type=Path, default=ROOT / "target" / "release" / "pufade")
    parser.add_argument("--table-ii", type=Path, default=ROOT / "tests" / "fixtures" / "table_ii.csv")
    parser.add_argument("--table-iii", type=Path, default=ROOT / "tests" / "fixtures" / "table_iii.csv")
    parser.add_argument("--max-stress-s", type=float, default=math.inf, help="fit Eq. 4 up to this stress time")
    args = parser.parse_args()

    points = args.points.resolve()
    try:
        rows = second_opinion(points, args.pufade, args.table_ii.resolve(), args.table_iii.resolve(), args.max_stress_s)
    except Failure as error:
        sys.exit(f"second_opinion: {error}")

    print(f"{'parameter':<10} {'pufade':>22} {'lmfit':>22} {'difference':>12}")
    for name, mine, theirs, difference in rows:
        print(f"{name:<10} {mine:>22.12g} {theirs:>22.12g} {difference:>12.3e}")
    failed = disagreements(rows)
    if failed:
        names = ", ".join(f"{name} ({difference:.2%})" for name, _, _, difference in failed)
        sys.exit(f"second_opinion: pufade and lmfit differ by more than {TOLERANCE:.0%} in {names}")
    print(f"all {len(rows)} parameters agree within {TOLERANCE:.0%}")


if __name__ == "__main__":
    main()
