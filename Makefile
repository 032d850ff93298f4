# pufade: extraction, calibration check and the ring bench

CARGO ?= cargo
PUFADE = target/release/pufade
PYTHON ?= python3
# the interpreter with lmfit and numpy for the second opinion
VENV = build/venv
PUFADE_PYTHON ?= $(VENV)/bin/python

.PHONY: all build extract calibrate-check ring test signoff bench-ngspice

all: extract calibrate-check ring

build:
	$(CARGO) build --release --locked

extract:
	signoff extract signoff/bench.toml

calibrate-check: build extract
	$(PUFADE) calibrate --check

ring: build extract
	$(PUFADE) ring

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check lmfit==1.3.4 numpy==2.4.6

test: build extract $(VENV)/bin/python
	$(CARGO) test --release --locked
	$(PYTHON) tests/test_extract_tables.py
	$(PUFADE_PYTHON) tests/test_second_opinion.py

signoff: build extract
	signoff run signoff/bench.toml

-include mk/*.mk
