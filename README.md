# pufade

pufade ages sky130_fd_sc_hd combinational cells with a stated PMOS NBTI model and measures what the ageing does in ngspice. It drives libngspice directly, one simulator per worker, and every number it writes comes from its own ngspice runs on the kit's extracted cells. The first release is the ageing bench: the five-stage ring of the substrate-bias paper, stressed from the circuit itself, aged with the model card `models/nbti_sky130.toml`, and fitted with Eq. 4 and Eq. 5 of that paper. Aged Liberty for OpenSTA and Yosys and the path correlation follow in later releases.

## Set-up

On a fresh machine with the kit (`$PDK_ROOT/sky130A`), ngspice with its shared library, Rust and `signoff`, two commands do everything:

    make            # extract the cells, check the calibration of A, run the ring bench
    make test       # the test suite, which .ci/run calls

`make signoff` runs the sign-off of the ring bench (`signoff run signoff/bench.toml`), and `make bench-ngspice` writes the session benchmark `reports/ngspice_session.md`.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | Extracts the cells (`signoff extract`) and signs off the benches against the locked limits in `signoff/*.limits.toml`. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing stands in `signoff/pending` with its reason. |
| ngspice 45 with `libngspice.so` | Every simulation, through the FFI in `src/ngspice/`. `NGSPICE_LIBRARY` can name the library when the linker cache does not find it. |
| sky130A in `$PDK_ROOT` | Device models of `libs.tech/combined`, included file by file for the corner's process |

Every crate that the plan names is served by the registry: clap, nom, nalgebra, rayon, libloading, serde and toml, with anyhow as the error crate.

## Commands

| Command | What it does |
|---|---|
| `pufade ring` | The ring bench at tt_125C_1v80. It prints `dc_stressed`, `f0_mhz`, `b`, `b_free`, `b_long`, `rd_1000s_pct` and `resolution_pct` as `name = value` lines. Under sign-off it reads `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and `$SIGNOFF_DIR`. Outside it uses its own model header and `build/extracted/`. |
| `pufade calibrate` | Finds A by bisection on ring runs, so that R_D at 1,000 s of DC stress is 0.711% (Table II at Vbs = 0), and writes it into the model card with the commit named. `--check` only compares. |
| `pufade bench-ngspice` | 50 inv_1 transients in one session against one ngspice process per point |

`-j N` sets the number of ngspice workers (default one per core). Each worker runs its own copy of `libngspice.so` in `build/run/worker-N/`, with one thread, and keeps the deck and output of a failed run there.

## The NBTI model

The shift of one PMOS is

    dVth = A exp(-Ea/k (1/T - 1/Tref)) B(Vfwd) (alpha duty t / t0)^n

with n = 1/6, Ea = 0.12 eV, Tref = 398.15 K and t0 = 1,000 s. A PMOS is stressed when Vgs <= -0.9 VDD, from the node voltages of its gate and source. The shift is applied in the netlist: the aged PMOS's gate moves to a new node that a source `Vnbti` of value dVth feeds from the original gate net. The card gives each parameter's unit and source.

## Layout

| Path | Contents |
|---|---|
| `src/ngspice/` | FFI to libngspice, one simulator, the worker pool |
| `src/spice/` | Subcircuit parser, aged-netlist writer, flattening for operating points |
| `src/nbti/` | Model card, stress rule |
| `src/fit/` | Levenberg-Marquardt, Eq. 4 and Eq. 5 |
| `src/bench/` | Ring bench, waveform measurements, session benchmark |
| `signoff/` | Sign-off configuration, the locked limits and `pending` |
| `tests/` | Integration tests, `cases/` for inputs we write, `faults/` for planted bugs |
| `doc/` | Design notes, with the project's review table in `design_review.rst` |
