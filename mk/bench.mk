# Benchmarks

.PHONY: bench-ngspice

bench-ngspice:
	cargo build --release
	target/release/pufade bench-ngspice
