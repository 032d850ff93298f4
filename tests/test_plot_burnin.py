#!/usr/bin/env python3

import importlib.util
import subprocess
import sys
import tempfile
from pathlib import Path

from runner import run_tests

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "plot_burnin.py"

GOOD = """# made in a test
k2_per_v,hours,mean_fresh_ps,sigma_fresh_ps,mean_after_ps,sigma_after_ps,vth_sigma_fresh_pct,vth_sigma_after_pct
0,4.5,600,7.3,620,7.6,1.7,1.6
1.5,4.5,600,7.3,620,7.5,1.7,1.5
"""


def written(text):
    path = Path(tempfile.mkdtemp()) / "burnin_sweep.csv"
    path.write_text(text)
    return path


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def test_a_png_is_drawn_beside_the_csv():
    path = written(GOOD)
    done = run(path)
    assert done.returncode == 0, done.stderr
    assert path.with_suffix(".png").read_bytes()[:4] == b"\x89PNG"


def test_garbled_or_missing_files_fail():
    for text in [GOOD.replace("7.6", "x"), GOOD.replace("sigma_after_ps", "spread_after"), "# nothing\n"]:
        assert run(written(text)).returncode != 0, text
    assert run(ROOT / "build" / "no_such_sweep.csv").returncode != 0


def main():
    if importlib.util.find_spec("matplotlib") is None:
        sys.exit(f"test_plot_burnin: matplotlib is not installed for {sys.executable}; run the test with build/venv/bin/python")
    run_tests(globals())


if __name__ == "__main__":
    main()
