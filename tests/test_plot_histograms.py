#!/usr/bin/env python3

import importlib.util
import subprocess
import sys
import tempfile
from pathlib import Path

from runner import run_tests

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "plot_histograms.py"

# two columns, two classes, edges 0 1 2
GOOD = """# made in a test
# edges 0 1 2
column,class,below,bin1,bin2,above
hot,"inv_1 A to Y rise negative_unate",0,3,1,0
hot,"inv_1 A to Y fall negative_unate",1,0,2,0
cold,"inv_1 A to Y rise negative_unate",0,1,1,1
"""


def load_module():
    spec = importlib.util.spec_from_file_location("plot_histograms", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def written(text):
    folder = Path(tempfile.mkdtemp())
    path = folder / "histogram.csv"
    path.write_text(text)
    return path


def test_columns_add_their_classes():
    labels, columns = load_module().read(written(GOOD))
    assert labels == ["< 0", "0", "1", "> 2"], labels
    assert columns == {"hot": [1, 3, 3, 0], "cold": [0, 1, 1, 1]}, columns


def test_a_png_is_drawn_beside_the_csv():
    path = written(GOOD)
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    png = path.with_suffix(".png")
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_garbled_or_missing_files_fail():
    cases = [
        GOOD.replace("# edges 0 1 2\n", ""),
        GOOD.replace("0,3,1,0", "0,3,x,0"),
        GOOD.replace("0,3,1,0", "0,3,1"),
        GOOD.replace("column,class,below", "column,kind,below"),
        "# edges 0 1 2\ncolumn,class,below,bin1,bin2,above\n",
    ]
    for text in cases:
        done = subprocess.run([sys.executable, str(SCRIPT), str(written(text))], capture_output=True, text=True)
        assert done.returncode != 0, text
    done = subprocess.run([sys.executable, str(SCRIPT), str(ROOT / "build" / "no_such_histogram.csv")], capture_output=True, text=True)
    assert done.returncode != 0


def main():
    if importlib.util.find_spec("matplotlib") is None:
        sys.exit(f"test_plot_histograms: matplotlib is not installed for {sys.executable}; run the test with build/venv/bin/python")
    run_tests(globals())


if __name__ == "__main__":
    main()
