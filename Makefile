# pufade: the sample's Liberty, signed off; the ring bench and the tests

CARGO ?= cargo
PUFADE = target/release/pufade
PYTHON ?= python3
# the interpreter with lmfit and numpy for the second opinion
VENV = build/venv
PUFADE_PYTHON ?= $(VENV)/bin/python
# the packages the scripts import; a change of this list installs them again
VENV_PACKAGES = lmfit==1.3.4 numpy==2.4.6 matplotlib==3.11.2
VENV_STAMP = $(VENV)/installed-$(shell echo $(VENV_PACKAGES) | sha256sum | cut -c1-12)
SAMPLE_LIBS = build/lib/tt_025C_1v80/pufade_tt_025C_1v80.lib build/lib/tt_150C_1v80/pufade_tt_150C_1v80.lib \
	build/lib/tt_150C_1v80_aged10y/pufade_tt_150C_1v80_aged10y.lib

.PHONY: all build extract extract-sample age characterize calibrate-check ring test signoff bench-ngspice

# the main job: fresh and aged Liberty of the sample at its corners, then its sign-off
all: characterize
	signoff run signoff/pufade.toml
	$(PUFADE) library-report
	@echo "Liberty written:"
	@ls $(SAMPLE_LIBS)

build:
	$(CARGO) build --release --locked

extract:
	signoff extract signoff/bench.toml

extract-sample:
	signoff extract signoff/pufade.toml

# aged netlists for the mission profile hot150, and the table of every PMOS's shift
age: build extract-sample
	$(PUFADE) age --report reports/aged_cells.md

characterize: age
	$(PUFADE) characterize

calibrate-check: build extract
	$(PUFADE) calibrate --check

ring: build extract
	$(PUFADE) ring

$(VENV_STAMP):
	[ -x $(VENV)/bin/python ] || python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check $(VENV_PACKAGES)
	touch $@

test: build extract $(VENV_STAMP)
	$(CARGO) test --release --locked
	$(PYTHON) tests/test_extract_tables.py
	$(PUFADE_PYTHON) tests/test_second_opinion.py
	$(PUFADE_PYTHON) tests/test_plot_histograms.py
	$(PUFADE_PYTHON) tests/test_plot_burnin.py
	$(MAKE) --no-print-directory planted-faults

signoff: build extract
	signoff run signoff/bench.toml

-include mk/*.mk
