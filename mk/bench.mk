# Benchmarks

.PHONY: bench-ngspice

bench-ngspice:
	cargo build --release
	target/release/pufade bench-ngspice

.PHONY: bench-characterize

bench-characterize:
	cargo build --release
	target/release/pufade bench-characterize
