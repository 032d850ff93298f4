#!/usr/bin/env python3

import importlib.util
import subprocess
import sys
import tempfile
from pathlib import Path

from runner import run_tests

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "second_opinion.py"
PUFADE = ROOT / "target" / "release" / "pufade"
POINTS = ROOT / "reports" / "ring_points.csv"
PARAMETERS = ["a", "b", "f0", "a_free", "b_free", "f0_free", "k", "l", "m"]

# stand-in pufade printing the given lines
FAKE = """#!{python}
import sys
lines = {{"eq6": {eq6!r}, "fit-eq4": {eq4!r}}}[sys.argv[1]]
print(lines, end="")
"""


def load_module():
    spec = importlib.util.spec_from_file_location("second_opinion", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True, cwd=ROOT)


def fake_pufade(folder, eq6, eq4):
    path = Path(folder) / "pufade"
    path.write_text(FAKE.format(python=sys.executable, eq6=eq6, eq4=eq4))
    path.chmod(0o755)
    return path


def honest_lines(points_csv):
    eq6 = subprocess.run([PUFADE, "eq6"], capture_output=True, text=True, cwd=ROOT, check=True).stdout
    eq4 = subprocess.run([PUFADE, "fit-eq4", points_csv], capture_output=True, text=True, cwd=ROOT, check=True).stdout
    return eq6, eq4


def test_agrees_over_the_whole_file():
    done = run(POINTS)
    assert done.returncode == 0, done.stderr
    for name in PARAMETERS:
        assert f"\n{name} " in done.stdout, f"{name} missing from\n{done.stdout}"
    print(done.stdout, end="")


def test_agrees_over_the_gated_range():
    done = run(POINTS, "--max-stress-s", "1e4")
    assert done.returncode == 0, done.stderr
    print(done.stdout, end="")


def test_disagreement_is_named():
    module = load_module()
    rows = module.compare({"b": 0.17, "k": 0.0098}, {"b": 0.1667, "k": 0.0098})
    failed = [row[0] for row in module.disagreements(rows)]
    assert failed == ["b"], rows


def test_script_fails_when_pufade_is_off_by_two_percent():
    eq6, eq4 = honest_lines(POINTS)
    shifted = "".join(
        f"l = {float(line.split(' = ')[1]) * 1.02}\n" if line.startswith("l = ") else line + "\n"
        for line in eq6.splitlines()
    )
    with tempfile.TemporaryDirectory() as folder:
        done = run(POINTS, "--pufade", fake_pufade(folder, shifted, eq4))
    assert done.returncode != 0
    assert "in l (2.00%)" in done.stderr, done.stderr


def test_unparsed_line_from_pufade_fails():
    eq6, eq4 = honest_lines(POINTS)
    with tempfile.TemporaryDirectory() as folder:
        done = run(POINTS, "--pufade", fake_pufade(folder, eq6 + "converged after 12 steps\n", eq4))
    assert done.returncode != 0
    assert "converged after 12 steps" in done.stderr, done.stderr


def test_missing_parameter_from_pufade_fails():
    eq6, eq4 = honest_lines(POINTS)
    without_b = "".join(line + "\n" for line in eq4.splitlines() if not line.startswith("b = "))
    with tempfile.TemporaryDirectory() as folder:
        done = run(POINTS, "--pufade", fake_pufade(folder, eq6, without_b))
    assert done.returncode != 0
    assert "no b" in done.stderr, done.stderr


def test_garbled_points_are_named_by_file_and_line():
    text = POINTS.read_text().replace("3e1,", "3e1;")
    line = text.splitlines().index(next(row for row in text.splitlines() if row.startswith("3e1;"))) + 1
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "ring_points.csv"
        path.write_text(text)
        done = run(path)
    assert done.returncode != 0
    assert f"{path}, line {line}" in done.stderr, done.stderr


def test_missing_points_file_fails():
    done = run(ROOT / "build" / "no_such_ring_points.csv")
    assert done.returncode != 0
    assert "cannot read" in done.stderr, done.stderr


def main():
    for package in ("lmfit", "numpy"):
        if importlib.util.find_spec(package) is None:
            sys.exit(f"test_second_opinion: {package} is not installed for {sys.executable}; run the test with build/venv/bin/python")
    for needed in (PUFADE, POINTS):
        if not needed.exists():
            sys.exit(f"test_second_opinion: {needed} is missing; run cargo build --release first")
    run_tests(globals())


if __name__ == "__main__":
    main()
