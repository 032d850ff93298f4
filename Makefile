# pufade: extraction, calibration check and the ring bench

CARGO ?= cargo
PUFADE = target/release/pufade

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

test: build extract
	$(CARGO) test --release --locked

signoff: build extract
	signoff run signoff/bench.toml

-include mk/*.mk
