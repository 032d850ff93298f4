# Benchmarks

BENCH_CELLS = sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__a2bb2oi_1 sky130_fd_sc_hd__mux2_2 \
	sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__nor4_2 sky130_fd_sc_hd__clkbuf_8 sky130_fd_sc_hd__xnor2_1

.PHONY: bench-ngspice

bench-ngspice:
	cargo build --release
	target/release/pufade bench-ngspice

.PHONY: bench-characterize

# the cells must match CELLS in src/bench/perf.rs
bench-characterize:
	cargo build --release --locked
	signoff extract signoff/pufade.toml $(BENCH_CELLS)
	target/release/pufade bench-characterize
