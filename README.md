# pufade

pufade ages sky130_fd_sc_hd combinational cells with a stated PMOS NBTI model and measures what the ageing does in ngspice. It drives libngspice directly, one simulator per worker, and every number it writes comes from its own ngspice runs on the kit's extracted cells. The first release is the ageing bench: the five-stage ring of the substrate-bias paper, stressed from the circuit itself, aged with the model card `models/nbti_sky130.toml`, and fitted with Eq. 4 and Eq. 5 of that paper. The second release characterises cells into Liberty that OpenSTA and Yosys read: fresh and aged Liberty of eight cells (inv_1, nand2_1, xnor2_1, nor4_2, a2bb2oi_1, clkbuf_8, mux2_2 and fa_1) at six corners, three of which CI builds and signs off on every landing. The third release times three paths (an 11-stage inverter chain and two paths through the other cells) in OpenSTA on those libraries and runs each path whole in ngspice. OpenSTA comes out fast by 0.3% to 4.5% of the path delay at all six corners (`make full` at commit 6939314, see Path correlation). The fourth runs 100 mismatch copies of the chain before and after an NBTI burn-in, to test the burn-in slides' claim that the delay spread narrows. Under our model it does not: 7.308 ps fresh and 7.588 ps after, in the sign-off of `.ci/run` at commit 737c655 (see Monte Carlo burn-in).

## Set-up

On a fresh machine with the kit (`$PDK_ROOT/sky130A`), ngspice with its shared library, Rust and `signoff`, these commands do everything:

    make            # extract the sample's cells, age them, characterise them at three corners, sign the Liberty off
    make test       # the test suite, which .ci/run calls
    make full       # outside CI: both profiles, all six corners, signoff/full.toml
    make process    # outside CI: the sample at the kit's slow and fast corners, signoff/process.toml
    make grids FAMILY=inverters     # outside CI: refine and write the grids of a cell family
    make library FAMILY=inverters   # outside CI: the family as shards under GNU parallel, merged and signed off

`make` runs `pufade age`, `pufade characterize`, `signoff run signoff/pufade.toml` (whose benches time the paths and run the burn-in) and `pufade library-report`, and ends by listing the libraries it wrote (`build/lib/CORNER/pufade_CORNER.lib`). `make paths-report` then writes the paths' report with its histograms, and `make burnin-sweep` the burn-in study.

The second opinion on the fits needs lmfit and numpy, and the histogram plots matplotlib. `make test` and `make paths-report` run them with the interpreter named by `PUFADE_PYTHON`, by default `build/venv/bin/python`, which make sets up with the packages it names:

    python3 -m venv build/venv
    build/venv/bin/pip install lmfit==1.3.4 numpy==2.4.6 matplotlib==3.11.2

`make ring` runs the ring bench of release 1, `make calibrate-check` compares the card's A with a fresh calibration, and `make signoff` runs the sign-off of the benches (`signoff run signoff/bench.toml`). `make bench-characterize` writes `reports/characterize_perf.md` and `make bench-ngspice` the session benchmark `reports/ngspice_session.md`.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | Extracts the cells (`signoff extract`) and signs off the benches against the locked limits in `signoff/*.limits.toml`. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing stands in `signoff/pending` with its reason. |
| ngspice 45 with `libngspice.so` | Every simulation, through the FFI in `src/ngspice/`. `NGSPICE_LIBRARY` can name the library when the linker cache does not find it. |
| sky130A in `$PDK_ROOT` | Device models of `libs.tech/combined`, included file by file for the corner's process, and its mismatch sections (`tt_mm`) for the burn-in bench |
| Yosys (0.69 here; .ci/run installs Debian's package where there is none) | Maps a small design onto each written library and proves the netlist equal to its RTL (`pufade map`) |
| GNU parallel (Debian's `parallel`) | Runs the shards of a library (`make library`, `make sample-shards`) and the grids of a family (`make grids`) |
| OpenSTA (`sta`, 3.1.0 here) | Times the paths on each written library with their SPEF and SDC, and writes and reads back their SDF (`pufade paths`, `tests/opensta.rs`) |

The crates are clap, nom, nalgebra, libloading, serde and toml, with anyhow as the error crate. The worker pool is plain scoped threads over one job queue.

## Commands

| Command | What it does |
|---|---|
| `pufade ring` | The ring bench at tt_125C_1v80, stressed from 1 s to 1e4 s. It prints `dc_stressed`, `f0_mhz`, `b`, `b_free`, `rd_1000s_pct` and `resolution_pct` as `name = value` lines. If any run fails, the command fails and gives the reason. Under sign-off it reads `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and `$SIGNOFF_DIR`. Outside it uses its own model header and `build/extracted/`. |
| `pufade ring-long` | The same ring over 1 s to 1e8 s (the nine stress times of `pufade ring` and 1e5 s to 1e8 s), fitted with f0 held. It prints `f0_mhz` and `b_long`, and fails on any failed run. It is a bench of its own, so that a shift which stops the ring in the long range leaves `pufade ring` its figures. |
| `pufade ring-ac` | The running ring under AC stress. Each PMOS's alpha is the share of 20 periods in which the card's stress rule holds. In the same run ngspice's `meas` finds the crossings of the loop PMOS's Vgs against VPWR at the card's threshold, and we pair them into the gate's low share over 20 whole periods of the gate. It prints `stressed`, `alpha_error` (the two figures apart), `rd_ratio` (R_D at 1,000 s of AC over DC stress), `loop_alpha`, `loop_low_share` and every PMOS's alpha. |
| `pufade ring-bias` | The ring fresh and aged 1,000 s at zero and +0.3 V forward body bias. It prints `rd_ratio_fwd`. |
| `pufade ring --sweep` | A study outside CI: f0 and R_D at every bias of Table II, into `reports/ring_bias.md` and `reports/ring_bias.csv`. `scripts/plot_ring_bias.py` (matplotlib) draws the two plots beside them. |
| `pufade ring --report` | Every bench of release 1 at once, into `reports/ring.md` and `reports/ring_points.csv` |
| `pufade idvg` | The Id-Vg bench on inv_1 at tt_125C_1v80. It prints `shift_error_mv`, `nmos_shift_mv`, `current_error_pct` and the four PMOS thresholds, and reads the same sign-off variables as `pufade ring`. |
| `pufade calibrate` | Finds A by bisection on ring runs, so that R_D at 1,000 s of DC stress is 0.711% (Table II at Vbs = 0), and writes it into the model card with the commit named. `--check` only compares. |
| `pufade age` | Aged netlists of the sample's cells for a mission profile, `build/CORNER/CELL.sp`, and with `--report` the table of every PMOS's alpha and dVth (see Ageing the cells) |
| `pufade characterize` | Liberty of the sample's cells at its corners (tt_025C_1v80, tt_150C_1v80 and tt_150C_1v80_aged10y), `build/lib/CORNER/pufade_CORNER.lib`, on the committed grids (the start grid for a cell with none). An aged corner takes the netlists that `pufade age` wrote. `--corners` and `--cells` take comma-separated lists, `--out` another folder, and `--rescap low` or `high` sets the kit's resistor and capacitor models as sign-off's corner keys `res` and `cap` do. It prints on stderr, as jobs finish, how many of how many are done and the time taken, and the paths of the libraries on stdout. |
| `pufade grid` | Refines each cell's index outside CI and writes `grids/CELL.toml`, or fails naming the centres that still miss. It prints its progress as `pufade characterize` does. `--extend` starts from the committed grid with its last load moved out to the greatest max_capacitance of the corners, and `--reach` names corners whose max_capacitance the load axis must reach without refining on their tables. |
| `pufade process-report` | `reports/process_corners.md` from the sign-off runs of `make process` (see Slow and fast corners) |
| `pufade library-report` | `reports/library.md` from the written libraries and sign-off's `build/signoff/pufade/report.json`, so it runs after `signoff run signoff/pufade.toml`. It refuses a report.json whose inputs are not these libraries, by SHA-256. `--out` writes elsewhere. |
| `pufade worst LIB LIB...` | Names the worst-aged corner among two or more libraries, with its margin over the next, whatever order they come in (see Every corner). `--report` also writes the answer as Markdown. |
| `pufade cells` | The kit's combinational cells in five families, into `cells/FAMILY.txt` (see Cell families) |
| `pufade merge --out LIB SHARD.lib...` | Joins libraries of one corner, each holding some of the cells, into the library that one run over all of them writes, byte for byte. The shards' headers must be the same text, and a cell in two shards is refused. Every cell of each `--family` list and of `--cells` must be in a shard, unless `signoff/pending` (`--pending`) has a row `NAME:liberty:CELL/CORNER/present` for it, whose reason is printed on stderr, and a cell so listed is left out even where a shard holds it. The cells follow the order of `cells/FAMILY.txt` (`--families`). It prints the path and the number of cells, and a refused merge writes nothing. |
| `pufade family-report NAME` | `reports/NAME.md` from the run of `make library FAMILY=NAME` and its sign-off |
| `pufade map --lib LIB` | Maps `tests/cases/mapping/adder_compare.v` onto the library with Yosys (`scripts/map_and_prove.ys`) and proves the mapped netlist equal to the RTL. It fails unless every cell used is a cell of the library and at least four kinds are used, and prints `cell_kinds`, `cell_instances` and the count of each cell. |
| `pufade bench-characterize` | The characteriser on the eight cells at tt_025C_1v80, with one worker and with every core, into `reports/characterize_perf.md` |
| `pufade paths` | chain11, mixed1 and mixed2 timed by OpenSTA and simulated whole in ngspice (see Path correlation). Under sign-off it runs the corner that sign-off names and prints `error_pct`, `stage_error_pct`, and at an aged corner `shift_margin` and every path's shift. Outside it runs `--corners` (the sample's by default), and `--report` writes the tables of every path, edge and stage. |
| `pufade burnin` | The Monte Carlo burn-in bench (see Monte Carlo burn-in). It prints the spreads and means of the chain delays and of the PMOS thresholds, fresh and after burn-in, and writes every chain's delays to `chains.csv` in its folder. `--sweep` runs the study over K2 and the burn-in time into `reports/burnin.md`. |
| `pufade bench-ngspice` | 50 inv_1 transients in one session against one ngspice process per point |
| `pufade eq6` | Refits Eq. 6 to the points of Table II at Vbs >= 0 and prints `k`, `l`, `m` and `points`. The comparison with Table III goes to stderr as Markdown. `--write-card` writes k, l and m into the model card with the commit named. |
| `pufade fit-eq4 FILE` | Fits Eq. 4 to a ring bench's `ring_points.csv` and prints `a`, `b`, `f0` with f0 held at the fresh frequency, then `a_free`, `b_free`, `f0_free` with all three free. `--max-stress-s 1e4` keeps to the ring's gated range. |

`-j N` sets the number of ngspice workers (default one per core), and `--run-dir` the folder of their copies of the library (default `build/run`), so that commands running side by side, such as shards, keep apart. Each worker runs its own copy of `libngspice.so` in `build/run/worker-N/` (under sign-off, in `run/worker-N/` of the bench's own folder, because sign-off may run benches side by side), with one thread, and keeps the deck and output of a failed run there.

## The NBTI model

The shift of one PMOS is

    dVth = A exp(-Ea/k (1/T - 1/Tref)) B(Vfwd) (alpha duty t / t0)^n

with n = 1/6, Ea = 0.12 eV, Tref = 398.15 K and t0 = 1,000 s. A PMOS is stressed when Vgs <= -0.9 VDD, from the node voltages of its gate and source, the source being the higher of its two channel terminals. The same rule decides in the stopped ring (`.op`) and at every point of the running ring's transient. The shift is applied in the netlist: the aged PMOS's gate moves to a new node that a source `Vnbti` of value dVth feeds from the original gate net. The card gives each parameter's unit and source.

## Ageing the cells

A mission profile (`profiles/NAME.toml`) states what the part goes through in the field. Both profiles here are ten years powered without a break, with every input high half the time.

| Key | Meaning | hot150 | hot125 |
|---|---|---|---|
| `years` | Lifetime, in years of 365.25 days | 10 | 10 |
| `temperature_c` | Junction temperature, which must be the aged corner's | 150 | 125 |
| `duty` | Share of the lifetime that the part is powered, 0 to 1 | 1.0 | 1.0 |
| `vdd_v` | Supply, which must be the aged corner's | 1.8 | 1.8 |
| `body_bias_v` | Forward bias of the PMOS bodies during the mission (VPWR - VPB), Vfwd in the model | 0 | 0 |
| `[signal_probability] default` | Probability that an input is high | 0.5 | 0.5 |
| `[signal_probability.CELL] PIN` | The same for one pin of one cell | none | none |

A missing key, a probability or duty outside 0 to 1, negative years, or a pin or cell that is not aged makes the profile fail, and the message names the key.

`pufade age` ages the extracted netlists for one or more corner and profile pairs, by default `--corner tt_150C_1v80_aged10y=profiles/hot150.toml`. For each cell it loads `build/extracted/CELL.spice` in the characterisation deck at the corner's temperature, with VPB at VDD less the body bias, and runs `.op` at every input vector (16 at most). Each vector weighs the product of p for every high input and 1 - p for every low one. A PMOS's alpha is the summed weight of the vectors in which the card's rule stresses it, and its dVth is the card's shift at the corner's temperature for that alpha and the profile's duty, years and body bias. Every PMOS with a nonzero alpha gets a `Vnbti` source, no other device is touched, and the result is written to `build/CORNER/CELL.sp` under the cell's own name, so that the characteriser and sign-off instantiate it as they would the fresh cell. `--report` writes the table of every PMOS's alpha and dVth (`reports/aged_cells.md`).

The rule reads node voltages, so the nodes inside a series stack count. In nor4_2's pull-up (VPWR, A, B, C, D, Y), a node that the on devices below connect to Y at 0 sits near the PMOS threshold, where no device is stressed. A node cut off between two off devices floats up toward VDD through leakage, and a PMOS there with its gate low is stressed. The operating points run at gmin 1e-15 S for that reason, as the leakage runs do, because ngspice's default of 1e-12 S on every node would pull a floating node toward ground.

An aged netlist opens with comments that name its mission profile and record the path and SHA-256 of the three files it was made from: the profile, the model card and the extraction. `pufade characterize` refuses an aged netlist when one of them no longer reads as it did, and names that file. So a card rewritten by `pufade calibrate` or `pufade eq6 --write-card`, or a profile whose signal probabilities were edited, stops the characteriser until `pufade age` has run again. The aged Liberty opens with a comment that names the profile, and it is written only when every cell of the corner records the same profile and card. `pufade age` refuses a netlist that already holds NBTI sources.

`tests/age.rs` checks the step against a hand calculation. It ages nor4_2 at 150 C, duty 0.6 and probabilities A 0.1, B 0.3, C 0.7 and D 0.9, derives each stack level's alpha from a closed form of the stack (0.9, 0.6979, 0.2889 and 0.0189 from A down to D), and compares every one of the eight sources with the card's formula written out in the test, within 1%.

A second hand calculation covers body bias, which both profiles leave at 0 V. It ages inv_1 at 150 C for a profile with its PMOS bodies 0.3 V below VPWR (`tests/cases/profiles/inv_forward_bias.toml`, A high half the time). The PMOS is stressed whenever A is low, so alpha is 0.5, and the test works its shift out with B(+0.3 V) = (k exp(0.3 l) + m) / (k + m) = 2.05 from the card's k, l and m, 537.94 mV in all. It also reads VPB at the last operating point, which must be 1.5 V.

`make planted-faults`, which `make test` runs, plants each patch of its list in a copy of the project and runs the test named beside it, which must fail. Four of them are bugs of the ageing step, each caught by its hand calculation:

| Patch | Bug | Caught by |
|---|---|---|
| `hot_temperature_sign.patch` | The Arrhenius exponent's sign is flipped, so 150 C gives 0.81 times the shift at 125 C instead of 1.23 | nor4_2 |
| `swapped_probability.patch` | A vector weighs 1 - p for a high input and p for a low one | nor4_2 |
| `dropped_duty.patch` | The profile's duty is dropped | nor4_2 |
| `flipped_body_bias.patch` | The operating points put VPB above VPWR by the body bias, a reverse bias | inv_1 under forward bias (VPB reads 2.1 V) |

Fed to the card as -0.3 V instead, the same bias gives B(-0.3 V) = 0.99 and a shift of 259.19 mV, which the inv_1 case fails as well.

## Characterisation

The arcs of a cell follow from the `function` of each output in the kit's tt_025C_1v80 Liberty, which is read for pin directions, functions and the library header only. For every input we find the side states that make the output depend on it, and the sense of each (`positive_unate` or `negative_unate`). Every side state is simulated at every table entry.

A pin pair with one side state and one sense (inv_1, nand2_1, nor4_2, clkbuf_8) gets one timing group without a condition. Every other pin pair gets one timing group a side state, with the same related_pin, that state's sense, a `when` that names the level of every side input and the same condition in SDF's syntax as `sdf_cond`. Its cell_rise, cell_fall, rise_transition and fall_transition are that state's own values. For example, a2bb2oi_1's B1 moves Y in three states, and the group of one of them reads:

    timing () {
        related_pin : "B1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "A1_N&!A2_N&B2";
        sdf_cond : "A1_N == 1'b1 && A2_N == 1'b0 && B2 == 1'b1";
        ...

OpenSTA then times the state that a path holds: under `set_case_analysis` on the side inputs it takes that state's group, and with no side input constant it takes the greatest delay over the groups, which is the slowest state (`tests/opensta.rs`). No group without a condition stands beside the conditional ones, because `read_sdf` applies an IOPATH without COND to every arc between its two pins, so such an entry written after the COND entries would overwrite them on the way back from SDF. The writer refuses a conditional group that leaves out or repeats a side input, names the related pin, holds a state that does not move the output in its sense, or a pin pair whose conditions do not cover each of its states once.

As in the kit's Liberty, each related pin has one internal_power group, and each of its entries is the greatest energy over the side states of that pin. max_capacitance is the least load at which any state reaches the limit.

Every measurement runs the extracted netlist `build/CORNER/CELL.sp` in a deck made from `decks/cell.sp`, and each point is set by `alter` on the sources and loads. The thresholds come from the header that the writer copies, and a header whose units are not ns, V, pF and nW, or whose slew_derate_from_library is not 1, is refused.

### The sample

CI ages the eight cells for the mission profile hot150, characterises them at tt_025C_1v80, tt_150C_1v80 and tt_150C_1v80_aged10y on their committed grids, as two shards at each corner under GNU parallel merged by `pufade merge` (see Cell families), and signs them off with `signoff/pufade.toml`. The aged corner runs on the same grids and the same code as the fresh ones. The table gives each cell's timing groups, its grid, its max_capacitance at the two fresh corners, and the largest relative error of a delay or slew entry against sign-off's own ngspice, from `signoff run signoff/pufade.toml` in `.ci/run` on a clean clone of commit 26d866d (`reports/library.md`, made by `pufade library-report` from that run). The grids of inv_1, nand2_1, xnor2_1 and nor4_2 gained points there when they were refined over the aged corner too (see Cell families). Sign-off judges each conditional group at the state its `when` allows, and its bound is 5% or 2 ps.

| Cell | Timing groups | Grid (slews by loads) | max_capacitance at 25 C, 150 C (pF) | Worst entry at 25 C | at 150 C | at 150 C aged |
|---|---|---|---|---|---|---|
| inv_1 | 1: A to Y | 14 by 14 | 0.1416, 0.1578 | 0.53% | 0.29% | 0.47% |
| nand2_1 | 2: A, B to Y | 15 by 14 | 0.1404, 0.1566 | 0.85% | 0.82% | 1.04% |
| xnor2_1 | 4: A, B to Y, one state a sense | 12 by 12 | 0.0690, 0.0777 | 1.00% | 0.75% | 1.78% |
| nor4_2 | 4: A, B, C, D to Y, three side inputs low | 14 by 12 | 0.0656, 0.0742 | 0.90% | 0.86% | 0.99% |
| a2bb2oi_1 | 12: A1_N, A2_N (positive_unate), B1, B2 to Y, three states each | 12 by 10 | 0.0692, 0.0779 | 1.10% | 1.22% | 1.11% |
| clkbuf_8 | 1: A to X | 11 by 8 | 1.1340, 1.2635 | 0.35% | 0.89% | 0.44% |
| mux2_2 | 6: A0, A1 to X (S holding the other off, two states each), S to X one state a sense | 10 by 8 | 0.2831, 0.3153 | 2.11% | 1.44% | 1.03% |
| fa_1 | 18: A, B, CIN to COUT (positive_unate) and to SUM (both senses), two states a sense | 10 by 8 | COUT 0.1412 and SUM 0.1410, COUT 0.1572 and SUM 0.1570 | 2.73% | 2.60% | 2.33% |

In that run all 1327 arcs items passed and sign-off ended in `SIGNOFF PASS pufade`. The median error of delays and slews against the kit's tables at tt_025C_1v80 is 5.51%, against 5.84% on the grids before and 5.18% at commit 11a7147 before the conditional groups. The kit's groups have no condition and hold the slowest state, so a faster state's own table lies further from them. fa_1's worst entry is CIN to SUM with A high and B low, rising, at 589.74 ps against 574.05 ps at 25 C. The kit writes a2bb2oi_1's function as `(A1_N&!B1) | (A1_N&!B2) | (A2_N&!B1) | (A2_N&!B2)`, so A1_N and A2_N are plain inputs of positive sense. The inversion their names refer to is inside the cell.

The aged library shows its ageing where the PMOS carry an edge. At the centre of each table (the Ageing section of `reports/library.md`, from the same run), the rising output of the one-stage inverting arcs (inv_1, nand2_1, nor4_2, a2bb2oi_1 from B1 and B2, xnor2_1's negative_unate groups) is 1.36 to 1.46 times the fresh cell_rise, because the pull-up PMOS carries that edge and has lost 186 to 268 mV of threshold (`reports/aged_cells.md`). Their falling output barely moves (0.97 to 1.00), since the NMOS carry it. It even gets a little faster, because the aged PMOS turns off earlier in the input ramp and fights the pull-down less. Arcs through two stages (clkbuf_8, mux2_2, fa_1, a2bb2oi_1 from A1_N and A2_N, xnor2_1's positive_unate groups) slow on both edges, by 1.15 to 1.37, because each output edge has a PMOS carrying one of its two stages. The side state moves the ratio too: a2bb2oi_1's A1_N rising slows by 1.285 with B1 and B2 low and by 1.355 with B2 high.

The device models of sky130 are qualified up to 125 C, so a corner above that (tt_150C_1v80 and its aged twin) runs on extrapolated models. Its Liberty says so in a second opening comment, and `reports/library.md` marks it. CI maps `tests/cases/mapping/adder_compare.v`, a 4-bit adder whose sum is compared with a second word through XNOR and passed through a mux, onto each library it writes. Yosys proves the mapped netlist equal to the RTL with `equiv_make`, `equiv_simple`, `equiv_induct` and `equiv_status -assert`, and `tests/map.rs` shows that a different RTL fails the proof.

### Every corner

`make full` ages the cells for both profiles, characterises them at all six corners on the same grids, and signs them off with `signoff/full.toml`, which includes the locked `signoff/full.limits.toml`. It then writes `reports/full_signoff.md` (the verdict line, the kit medians and the worst entry of every corner), `reports/aged_cells.md` for both aged corners and `reports/worst_corner.md`. It runs outside CI and took 13 minutes 38 seconds on six cores at commit 0beeaf8. The libraries of the three corners outside CI are committed in `liberty/` as samples, and the sign-off rebuilds all six.

The run at commit 0beeaf8 ended in `SIGNOFF PASS full`, with the paths bench of release 3 (see Path correlation) among its rows. All 2651 arcs items passed, and the median error against the kit's tables is 5.51% at tt_025C_1v80 and 4.94% at tt_100C_1v80, the two corners where the kit ships Liberty (5.18% and 4.51% at commit 64d7b0d, before the conditional groups). The grids of that run reach the fast corner's max_capacitance (see Slow and fast corners) and were refined over the aged corner too (see Cell families), and sign-off compares more of their points with the kit's, which moved the medians from 5.84% and 5.20% at commit 6939314.

| Corner | Device models | Worst entry against sign-off's ngspice |
|---|---|---|
| tt_025C_1v80 | qualified | 2.73%, fa_1 CIN to SUM with A high and B low, rising |
| tt_100C_1v80 | qualified | 2.54%, fa_1 B to SUM with A low and CIN high, rising, between grid points |
| tt_125C_1v80 | qualified | 2.55%, fa_1 B to SUM with A high and CIN low, rising, between grid points |
| tt_125C_1v80_aged10y | qualified | 2.93%, fa_1 CIN to SUM with A low and B high, rising, between grid points |
| tt_150C_1v80 | extrapolated | 2.60%, fa_1 CIN to SUM with A high and B low, rising, between grid points |
| tt_150C_1v80_aged10y | extrapolated | 2.33%, fa_1 A to SUM with B low and CIN high, rising, between grid points |

`pufade worst` names the worst-aged corner among two or more libraries. The libraries that `make full` writes share one committed grid a cell at every corner, but the command does not count on it, because libraries from another commit or a refined grid have other indices. So every library is read at the same absolute slews and loads, 5 by 5 geometric points over the range that every library's table covers, for cell_rise and cell_fall of each timing group that all of them hold. The corner with the greatest mean delay over those entries is named, with its margin over the next. A cell or timing group that some library lacks is printed as left out, since a cell that misses at one corner is left out of that library, and the command fails only when nothing is shared. Each conditional group counts under its own condition. On the four hot libraries of that run (`reports/worst_corner.md`, 48 timing groups) it names tt_150C_1v80_aged10y, at a mean of 599.95 ps, 18.85 ps (3.24%) above tt_125C_1v80_aged10y. The fresh libraries follow at 470.70 ps (125 C) and 465.39 ps (150 C), so ten years of ageing costs far more than the 25 C between the two corners.

### Slow and fast corners

A part is signed off at the slow corner for setup and at the fast one for hold, so the sample was characterised at two of the kit's process corners, ss_100C_1v60 and ff_n40C_1v95, and held to the kit's own tables there before any family runs at them. The models are the kit's present `ss` and `ff` sections of `libs.tech/combined`, included file by file as at tt. Every supply attribute of a library follows its corner: `nom_voltage`, the operating conditions and each `voltage_map` entry that the kit's header puts at its supply (VPWR, VPB, KAPWR, LOWLVPWR, VPWRIN) move to the corner's VDD, and the grounds stay at 0 V. The units, thresholds, slew derate and driver model are the tt header's. Each library is read back before it is written, and `check_supplies` (`src/liberty/supplies.rs`) refuses it unless its operating conditions, `nom_voltage`, `nom_temperature` and every map entry agree with the corner to a microvolt.

`make process` characterises the sample at both corners and at tt_025C_1v80, characterises the two process corners again with the kit's resistor and capacitor models at their slow end at ss and their fast end at ff (`pufade characterize --rescap high` or `low`, sign-off's corner keys `res` and `cap`), and runs three sign-offs:

| Configuration | Corners | What it is for |
|---|---|---|
| `signoff/process_study.toml` | ss_100C_1v60, ff_n40C_1v95, every library present | each corner's median against the kit's tables |
| `signoff/process_rescap.toml` | the same at `res` and `cap` high at ss and low at ff | the medians with the resistor and capacitor corners |
| `signoff/process.toml` | tt_025C_1v80 and the two process corners, only the corners that met the median with a `lib` | what we write |

A study run fails where a median misses, which is its finding. `pufade process-report` then writes `reports/process_corners.md` from the three runs: each corner's median, signed median and worst entry against sign-off's ngspice, each cell's and each table kind's median, and each corner's distance from tt in the kit's tables and in ours.

`make process` at commit e75c714 took 8 minutes 38 seconds on six cores. Sign-off's arcs check passed at both corners, so our tables agree with sign-off's own ngspice there as at tt, and its liberty check passed with the supplies at 1.6 V and 1.95 V. Both medians miss:

| Corner | Kit median | Signed median | At the res and cap keys | Kit's ratio to tt_025C_1v80 | Our ratio |
|---|---:|---:|---:|---:|---:|
| ss_100C_1v60 | 10.93% | -10.47%, ours faster | 10.93% (high) | 1.693 | 1.465 |
| ff_n40C_1v95 | 17.34% | +17.34%, ours slower | 17.34% (low) | 0.699 | 0.783 |

So `signoff/process.toml` writes neither corner, and `signoff/pending` lists both with their medians, with ss_n40C_1v60, ss_150C_1v60 and ff_100C_1v95 as not written, because the process failed and not the corner. tt_025C_1v80 stands in the configuration, since sign-off judges nothing where no corner has a library, and it ends in SIGNOFF OPEN. No corner is marked `unlike_kit`.

Two things were tried to narrow the cause. The res and cap keys move no table at all (0.0000% at any entry), because the extracted cells hold no resistor or capacitor device of the kit, and their parasitics are plain capacitors. Set against tt_025C_1v80, where our tables lie 4.0% slow of the kit's on the median, the process corners part from the kit by far more than that: the kit's shipped ss tables are 1.69 times its tt tables, while the kit's present ss models give 1.47 times our tt tables, and the falling edges, which the NMOS carry, fall short by 19% against 11% for the rising ones. At ff the kit's tables are 0.70 times its tt ones and ours 0.78. So the kit's shipped slow and fast tables span a wider spread than its present models do, whatever our method adds at tt, and a library made from these models cannot meet the kit's tables there. The kit does not state how its shipped tables were made.

The ff corner drives harder, and its max_capacitance passed the last load of three grids (0.0840, 0.0841 and 0.0842 pF against 0.0785, 0.0750 and 0.0788 pF for xnor2_1, nor4_2 and a2bb2oi_1). `pufade grid --extend --corners tt_025C_1v80,tt_150C_1v80 --reach ss_100C_1v60,ff_n40C_1v95` moved each last load out (to 0.0849, 0.0850 and 0.0851 pF) and refined on the tt corners, which added no point to any of the three, and the six samples in `liberty/` were rebuilt on them. A refinement that also took the process corners' tables added 8, 2 and 5 points and was not kept, because neither corner is written and it would have added about a quarter to the runs of CI's sample.

The first run at -40 C also found a fault in the leakage operating point. At reltol 1e-4 the devices' picoampere currents carry more rounding noise than the tolerance, so Newton, gmin stepping and source stepping all failed, and ngspice's fallback left a point whose source currents did not balance: clkbuf_8 with A high read -202 nW against sign-off's 18.9 pW. The leakage operating points now run at ngspice's own reltol of 1e-3, which moves the tt leakage by about 1e-5 of itself, and the currents of every source to ground must balance within 1% of the draw or 0.1 pA, or the run fails (`an_operating_point_must_balance_its_sources` in `src/characterize/measure.rs`).

### Runs

Each transient ends when the cell has settled, which ngspice decides in its own thread through `stop when`. Settled means that all of these hold at one accepted point:

- the input ramp has ended,
- the output is within 1% of VDD of its final rail,
- the cell's own draw is within 0.1 uA of the current that VPWR gives at the operating point of the state after the edge.

The cell's own draw is the VPWR current less the current that charges the output's load. A zero-volt source in series with each load and a B source (`draw_y` for output Y) give it as a node voltage, so the stop condition can read it. Without the load's share, a large load would hold the run open long after the cell itself is quiet. The operating point of each final state is run once per job. The point budget is a `stop after` breakpoint of 30,000 accepted points, so it also acts inside ngspice. A run that reaches its budget, or the stop time of 200 ns past the ramp, has failed and names its point. For example, fa_1 with A rising at 5 ps and 0.5 fF stops at 1.10 ns (`fa_1_settles_at_the_smallest_point` in `tests/settled_stop.rs`), long after COUT has crossed 50%, because its internal nodes go on drawing charge.

The step is ngspice's own truncation-error control under a ceiling of 10 ps, or of 5 ps where the input's slew is under 10 ps, with chgtol 1e-16 C and trtol 1 in the deck. The default chgtol of 1e-14 C is several times the charge on a cell's internal node, so with it the error control would not act there and fast edges would be measured from too few points. `pufade characterize` and `pufade grid` share this rule. Against a 1 ps ceiling, delays and transitions move by less than 0.2% or 0.2 ps and energies by less than 0.2% at the smallest (5 ps, 0.5 fF) and the largest (1.5 ns, last load) point of clkbuf_8 and xnor2_1, on both edges and every side state (`tests/settled_stop.rs`). The finer ceiling at the fastest edges is for the energies: under one of 10 ps the small net energies of xnor2_1 at 5 ps moved by up to 0.23% from the 1 ps run, and under one of 8 ps still by 0.23% at another side state.

The same file runs one point of each of the six mission cells (fa_1 at 5 ps and 0.5 fF) to the settled stop and again over a fixed window of 20 ns past the ramp, and works the figures out from the long window by itself, with the window's mean draw over its last 10 ns as the leakage after the edge, because a single sample of the draw carries the solver's current noise of some nA. Delays and transitions agree within 0.1% and energies within 2%, except a2bb2oi_1 with B1 rising at 0.1 ns and 0.01 pF, where the stop gives -1.4014 fJ against -1.3391 fJ, 4.65% of that entry's small net energy (`a2bb2oi_1_settles`). There an internal node keeps drawing charge long after the cell's draw has fallen under 0.1 uA: the draw is still 0.54 nA above the cell's leakage on the mean over the window's last 10 ns, and what flows after 2 ns alone is 0.037 fJ and after 5 ns 0.021 fJ, so no stop short of about 5 ns meets 2%. The test prints the entry as a listed miss, and it stands in `signoff/pending` with the three stops that were tried.

One job is one arc: a related pin, an output and the input's edge, with every side state of every timing group between the two. max_capacitance is searched by one job per arc, and pin capacitance and leakage are one more job per cell. Workers take jobs from one queue ordered by cell and corner, keep their libngspice session, and load a deck again only when the cell or corner changes or a job has failed. Results are sorted by job before anything is written, so one worker and three write the same library (`one_worker_and_three_write_the_same_library` in `tests/characterize.rs`).

### Run time

`reports/characterize_perf.md`, made by `pufade bench-characterize` at commit a823f3b, times the eight cells at tt_025C_1v80 on their committed grids. With one worker the 11,053 runs took 424 s, a mean of 38.4 ms a run against the budget of 48 ms. With eight workers they took 53.2 s, a speed-up of 7.97, and the wall time was 1.02 times the busiest worker's analysis time. fa_1 costs the most, 79.7 ms a run, because each of its 36 transients a point runs for about 1 ns until its internal nodes settle. The budget is met by this host more than by the code. The same bench at commit 97230f7, before the cut models and the finer ceiling of fast edges, measured 38.9 ms and 35.6 ms in two runs, against 67.5 ms at commit d13e74b on the host of that time, which also took 945 s to 1141 s for CI's characterisation step where this one took 583 s at commit 63782c4. What the cut models change is the loading: every deck now includes only the transistor subcircuits of its cell, with only the bins that its sizes fall in (613 lines for fa_1, `src/models.rs`), so eight workers finish in 53.2 s instead of 57.7 s and 67.8 s, and the session benchmark (`reports/ngspice_session.md`, `pufade bench-ngspice` at commit a823f3b) opens libngspice and loads its deck in 0.014 s instead of 0.253 s at commit 97230f7, so that its wall time is 1.13 times its analysis time against the goal of 1.2 (2.55 before). Both of its modes run the same deck, so the cut models speed up one ngspice process per point even more: 50 of them take 0.720 s instead of 11.99 s, and the session is now 4.05 times faster than they are, short of the benchmark's other goal of 10 (27.2 at commit 97230f7), which stands in `signoff/pending`. `tests/models.rs` runs fa_1's delay, transition, energy, leakage and pin capacitance with both headers at tt 25 C, 100 C, 125 C and 150 C, ss_100C_1v60 and ff_n40C_1v95, and they are equal to the last bit. Peak memory with one worker rose from 69 MB at the first job to 266 MB at the last, and with eight from 32 MB to 76 MB a worker. With the old circuits removed, what is left is ngspice's own growth within one deck.

### Figures

| Figure | Measurement |
|---|---|
| cell_rise, cell_fall | input_threshold_pct of the input to output_threshold_pct of the output (50% and 50%) |
| rise_transition, fall_transition | slew_lower_threshold_pct to slew_upper_threshold_pct of the output (20% to 80%) |
| Input edge | a straight ramp whose time between the slew thresholds is the index slew |
| rise_capacitance, fall_capacitance | charge that the pin draws while its input ramps over the swing, with a 50 ps slew, over the swing. The charge after the ramp, while the output settles, does not load the driver's edge and is left out, so the edges differ by the Miller charge (inv_1 at tt_025C_1v80 in `tests/second_simulation.rs`: 2.41 fF rising, 2.15 fF falling) |
| leakage_power | current from each positive supply at `.op` in every input state, at gmin 1e-15, abstol 1e-18 A and vntol 1e-12 V, times VDD. Each state has one group for VPWR and one for VPB, each naming its supply in `related_pg_pin`, and the state's leakage is their sum. With the output low, the reverse-biased drain junction to the n-well draws most of inv_1's leakage from VPB |
| cell_leakage_power | the mean over the states of that sum |
| rise_power, fall_power | charge from VPWR up to the settled stop, less the leakage before and after the output's 50% point, and less the charge then on the load where VPWR charges it (C V^2 once the output sits at its rail). As in the kit's Liberty, each related pin has one internal_power group, so where a pin has several timing groups (every pin of xnor2_1, a2bb2oi_1, mux2_2 and fa_1) each entry is the greatest of their energies |
| max_capacitance | the load at which the output transition reaches default_max_transition (1.5 ns) at a 100 ps input slew |

`tests/second_simulation.rs` characterises inv_1 on a 3 by 3 grid and reads the written Liberty back. At slew 0.1 ns and load 0.01 pF it compares cell_rise, cell_fall and both transitions with ngspice `meas` TRIG/TARG at the header's thresholds (within 1%), and rise_power and fall_power with the charge from VPWR by `meas integ` over a 4 ns window (within 2%). It compares rise_capacitance and fall_capacitance with the charge over each ramp of one run, each leakage group with its supply's `.op` current, and the slower transition at max_capacitance with 1.5 ns (within 0.5%). Its decks are written in the test, apart from `decks/cell.sp`.

Every table of a cell shares one index, which `pufade grid` refines outside CI over the corners that the cell is written at: tt_025C_1v80, tt_150C_1v80 and tt_150C_1v80_aged10y for the sample's cells (`make sample-grids`), and tt_025C_1v80 and tt_150C_1v80_aged10y for the other cells of a family (`make grids`). The index starts from 8 slews (5 ps to 1.5 ns) and 8 loads, both geometric. The loads run from 0.5 fF to the greatest max_capacitance of the sample's corners plus 1%, rounded up to the next 0.1 fF, so that no legal load at any corner is extrapolated and a rebuilt max_capacitance up to 1% higher still lies on the table. `pufade characterize` refuses an index whose last load lies below the max_capacitance it finds. Each round of `pufade grid` simulates the centre of every interval pair and adds a point where bilinear interpolation misses it by more than the larger of 2.5% and 1 ps, on the axis whose curvature explains more of the miss, up to 20 points an axis. Points are only inserted, so the last load stays. When centres still miss with both axes full, or the index still changes after 8 rounds, `pufade grid` names each miss (corner, table, arc, slew, load, simulated and interpolated value), writes no grid file for that cell and exits non-zero. The grids are committed in `grids/`, and CI characterises on them. `liberty/` holds the committed libraries that sign-off's rebuilt check compares with the ones CI writes.

## Cell families

Release 5 brings every combinational cell of the kit. `pufade cells` reads the kit's tt_025C_1v80 Liberty and writes the five families to `cells/FAMILY.txt`, one cell a line in the kit's order, each file opening with a line that names its generator:

| Family | Cells | Kinds | Rule on pins and function |
|---|---:|---|---|
| inverters | 44 | inv, buf, clkbuf, clkinv, clkinvlp, bufbuf, bufinv, clkdlybuf4s, dlygate4sd, dlymetal6s | one input, one output |
| gates | 88 | and, nand, or, nor with 2 to 4 inputs, and their b and bb variants | one output, true or false for exactly one input vector |
| complex | 137 | a21o to a2111oi, o21a to o2111ai, a2bb2o(i), o2bb2a(i) | one output, three inputs or more, not a gate's function |
| arithmetic | 34 | xor2, xor3, xnor2, xnor3, mux2, mux2i, mux4, maj3, ha, fa, fah, fahcin, fahcon | an output that is not a gate's function |
| three_state | 13 | ebufn, einvn, einvp | one output with `three_state` |

A cell joins a family by its kind, its name without the prefix and drive strength, and it must then have its family's pins and function: no sequential group, only VPWR, VGND, VPB and VNB as supplies, no isolation, level-shifter or always-on attribute, an output function over its own inputs, and the rule of the table. A cell of a family's kind that breaks the rule fails the command with the Liberty's file and line, and so does a garbled Liberty. Every other cell stays out: decaps, diodes, taps and fills, the other low-power flow cells, the probes, conb_1, macro_sparecell, the clock gates, and the flip-flops and latches. `tests/families.rs` checks that the committed lists are what the command derives now, and the unit tests in `src/liberty/families.rs` check the five counts and one cell of each kind that stays out.

### Shards

A family is too large for one run, so it is cut into shards. A shard is a list of cells at one corner, run by `scripts/shard.sh` as `pufade age` at an aged corner and `pufade characterize --cells --corners --out`, each with one worker and a run folder of its own (`--run-dir`), and it writes a complete Liberty of its cells. `pufade merge --out LIB SHARD.lib...` then joins the shards of a corner:

- every shard must parse, and a garbled or missing one fails, named;
- every header (opening comments, library name, units, thresholds, operating conditions, and the profile and card notes of an aged corner) must be the same text, and the first line that differs is named;
- a cell that two shards hold is refused;
- each cell of the `--family` lists and of `--cells` must be in a shard, unless `signoff/pending` lists it as `NAME:liberty:CELL/CORNER/present`, and a cell so listed is left out even where a shard holds it;
- the cells are written in the order of the family lists, then any other by name, which is the order that `pufade characterize` writes too, so a merged library is byte for byte the library of one run. The text goes to a temporary file that is renamed.

`make library FAMILY=NAME` extracts the family's cells once (`signoff extract signoff/NAME.toml`), runs its shards under GNU parallel (Debian's `parallel`), four cells a shard at each corner, merges each corner into `build/family/NAME/CORNER/pufade_CORNER.lib`, signs it off with `signoff run signoff/NAME.toml` and writes `reports/NAME.md` with `pufade family-report NAME`. A failed shard stops the run before any merge, names the shard, its corner and cells and the end of its log, and the family's folder then holds no merged library, because each run empties it first. `make grids FAMILY=NAME` refines every cell's grid, a cell a job, at tt_025C_1v80 and tt_150C_1v80_aged10y.

The shards can run on other hosts that see the project folder at the same path, through GNU parallel's own options, for example

    make library FAMILY=gates SHARD_HOSTS="--sshlogin 8/hostA,8/hostB --workdir ."

Every run in this README was made on the local cores only.

CI characterises its sample the same way (`make sample-shards`): two shards of four cells, of about equal cost, at each of its three corners, merged into the libraries that sign-off judges.

### The inverters family

The 44 cells of `cells/inverters.txt` are signed off with `signoff/inverters.toml`, which includes the project's `signoff/cells.limits.toml` (kind, kit and the family corners tt_025C_1v80 and tt_150C_1v80_aged10y, profile hot150). `make library FAMILY=inverters` also writes the fresh twin of the aged corner, tt_150C_1v80, which is not signed off there and only gives the report its ageing ratios. `reports/inverters.md`, made by `pufade family-report inverters` from the run at commit fab26f8, gives every cell's grid, its worst entry at each corner, its kit median and its ageing at the table centre.

| Step | Run | Wall time on 8 cores |
|---|---|---:|
| Grid refinement | `make grids FAMILY=inverters` at commit 7de72ce, the 42 cells outside the sample, one a job | 12 minutes 10 seconds |
| Extraction, shards, merge, sign-off and report | `make library FAMILY=inverters` at commit fab26f8, 33 shards of four cells | 5 minutes 33 seconds |

The run ended in `SIGNOFF PASS inverters`: liberty 272 of 272 items, logic 88 of 88, arcs 1144 of 1144 and the reference check. The family's kit median at tt_025C_1v80 is 6.41%. The entry closest to sign-off's bound uses 0.40 of its allowance at tt_025C_1v80 (dlymetal6s2s_1's falling slew between grid points, 2.11%) and 0.35 at tt_150C_1v80_aged10y (buf_12's rising delay between grid points, 1.77%), so no cell is left out. The cells' own kit medians run from 2.36% (clkdlybuf4s15_2) to 24.67% (bufbuf_16), Above 15% stand the large drivers, bufbuf_16, bufinv_16 (22.71%), buf_16 (21.04%) and clkinv_16 (15.35%), whose tables are faster than the kit's almost everywhere and most in their transitions at the kit's largest loads, by 24% to 45% on the median of those entries. Grids came out from 8 by 8 for the delay buffers, whose tables are near planes, to 16 by 18 for inv_12 and inv_16, whose falling delay at slow slews and light loads bends sharply. inv_2 needed more than the 14 points an axis that the sample's refinement allowed, so an axis may now hold 20.

Ten years at 150 C slow the one-stage inverters' rising output by 1.33 to 1.43 at the table centre (the aged pull-up carries it) and leave their falling output at 0.99 to 1.00. The buffers and delay cells slow on both edges, by 1.14 to 1.39, because one of their two stages pulls up on each output edge.


## Path correlation

Release 3 asks whether OpenSTA's view of a path, from our fresh and aged libraries, agrees with a transistor-level run of the same path on the same devices. `pufade paths` answers it for three paths, each a case file in `tests/cases/paths/`:

| Path | Stages | Wires and ends |
|---|---|---|
| `chain11` | 11 inv_1 in series, as in case study 2 of the burn-in slides | 2 fF on every net, 5 fF more on the output, 50 ps input slew (20% to 80%) |
| `mixed1` | a2bb2oi_1 (A1_N), mux2_2 (A0), fa_1 (CIN to SUM), nor4_2 (A), clkbuf_8, xnor2_1 (A, positive sense) | 1 fF to 5 fF a net, 5 fF more on the output, 50 ps |
| `mixed2` | xnor2_1 (A, negative sense), fa_1 (A to COUT), clkbuf_8, a2bb2oi_1 (B1), nor4_2 (C), mux2_2 (S, negative sense) | as mixed1 |

A case gives each stage's cell, its path pins, the level of every side input and the wire capacitance of the net it drives. It is refused, naming what is wrong, when a pin is not the cell's, a side input has no level or a level that does not let the path pin move the output, or a net's load (its wire plus the pin it feeds) reaches its driver's max_capacitance at any corner of `signoff/full.toml`, read from the committed samples. mixed1 holds a2bb2oi_1 with B1 and B2 low (114 ps rising at the grid's fastest slew against 163 ps with B2 high) and fa_1 with A and B high, states that are not their slowest, so OpenSTA must take their conditional groups.

For each corner, `pufade paths` writes each path's Verilog, SPEF and SDC under `build/paths/CORNER/` and runs OpenSTA on the corner's library (`tcl/time_paths.tcl`). The SPEF puts each net's wire capacitance on an internal node tied to every pin and port of the net by a 1 mOhm resistor, because OpenSTA 3.1.0 does not annotate a net whose capacitance has no resistor to its pins, and says nothing (our probe kept the pins and lost the wire). The SDC holds a virtual clock, `set_input_transition`, `set_load` and `set_case_analysis` on every side input. Before anything is timed, the driver checks that every net but the input is annotated, that each net's total capacitance is its wire plus the Liberty capacitance of the pin it feeds for that edge (OpenSTA takes `rise_capacitance` or `fall_capacitance`), and that the one group of each stage's pin pair left enabled is the stage's own (`report_edges`, which names each group's condition; `report_dcalc` in 3.1.0 prints every group without one). The path is then reported for each launch edge through every stage's expected edge, in the full format with 6 digits, because `-format json` rounds arrivals to four significant digits. Any warning or error line of OpenSTA, or a line the readers do not know, fails the command. OpenSTA also writes SDF, whose COND entries must match the conditional groups, and a second run reads it back with `read_sdf` and must give every arc the delay it had, to half a unit of the SDF's last digit.

ngspice then runs each path whole from `decks/path.sp` on the corner's cell netlists (`build/CORNER/CELL.sp`, aged at an aged corner), with the same wires, the side inputs at the rails and a straight input ramp, for both input edges in one loaded deck. A run stops by the characteriser's settled rule (ramp ended, every net within 1% of its final rail, the VPWR draw within 0.1 uA of the final state's), with a point budget. The 50% crossings of the nets give the stage delays, and a net that crosses twice fails the run. At an aged corner the same paths also run on the fresh netlists of the same temperature.

| Figure | Meaning | Row |
|---|---|---|
| `error_pct` | The worst abs(OpenSTA - ngspice) / ngspice over the three paths and both edges | `path_error`, at most 10%, at every corner. An accuracy gate: it never stands on the pending list |
| `stage_error_pct` | The same for the worst single stage | printed (`path_stage_error`) |
| `shift_margin` | At an aged corner, chain11's ngspice shift, aged over fresh, over twice the summed stage tolerance max(5% of the fresh stage delay, 2 ps), the worse edge | `path_shift_margin`, at least 1 at tt_150C_1v80_aged10y |
| `shift_pct_PATH_EDGE` | Each path's shift as a share of its fresh delay | printed |

`make full` at commit 0beeaf8 ended in `SIGNOFF PASS full`. `reports/paths.md` holds every path, edge and stage at the six corners, from `pufade paths --report` in that run, with the same figures as at commit 6939314:

| Corner | error_pct | stage_error_pct | shift_margin | chain11 shift (rise, fall) |
|---|---:|---:|---:|---|
| tt_025C_1v80 | 3.28 | 7.17 | | |
| tt_100C_1v80 | 4.14 | 8.43 | | |
| tt_125C_1v80 | 4.34 | 8.72 | | |
| tt_125C_1v80_aged10y | 3.96 | 6.67 | 1.769 | +17.69%, +20.84% |
| tt_150C_1v80 | 4.49 | 8.97 | | |
| tt_150C_1v80_aged10y | 4.07 | 6.51 | 2.189 | +21.89%, +25.88% |

OpenSTA is slow on no path and fast on all of them by 0.3% to 4.5%. The worst path is chain11 at every corner, where each stage lands 3% to 4% fast. Every table entry was measured from a straight ramp, while in the chain each inverter is driven by its neighbour's rounded edge, and the falling slews that OpenSTA passes on are about 4.5 ps short of ngspice's (29.3 ps against 33.9 ps at 25 C). The worst stage is chain11's last, which drives 7 fF (6.5% to 9.0%). Ten years at 150 C slow chain11 by 22% and 26%, 2.2 times what the stage tolerances could hide.

OpenSTA keeps one slew a pin and edge, the greatest over every arc into the pin, including arcs that case analysis disables. The report shows it at mixed1's first stage: a2bb2oi_1 with B1 and B2 low gives a 75.7 ps rising edge in ngspice, while OpenSTA passes on the 118.8 ps of the state with B2 high, and times the next stage (mux2_2) 2.5% slow. That is OpenSTA's view, measured and reported per stage, and not bent in the library.

Tests hold each figure that sign-off does not simulate again: the path delay against the sum of its stage delays in both tools, chain11's first stage against the inv_1 table interpolated in the test's comment (40.410 ps and 72.409 ps, which OpenSTA matches to 1 fs and ngspice to 1.2% and 2.4%), the SPEF's capacitance of one net against the case, and a shift margin worked out in the test's comment. `make planted-faults` also plants three path bugs: `spef_without_wire` and `spef_without_resistors` fail `mixed1_times_each_stage_on_its_own_group_and_load` (`tests/sta_paths.rs`), and `swapped_path_edges` (the ngspice run labelled rising has a falling input) fails `chain11_first_stage_matches_the_committed_library` (`tests/paths_spice.rs`).

### Histograms

`make paths-report` runs `pufade paths --report` after sign-off and draws the plots. The report (`reports/paths.md` from `make full`, `build/report/paths.md` in CI) holds, beside the tables above, eight histograms, each a Markdown table of bins and counts under its PNG, with one CSV of counts by arc class beside it, drawn by `scripts/plot_histograms.py`. An arc class is a cell, its related pin, its output, the output's edge and the sense, and a conditional group adds its state, for example `a2bb2oi_1 A1_N to Y rise positive_unate when !A2_N&!B1&!B2`.

| Histogram | Values | Bins |
|---|---|---|
| `paths_stage_delay_error`, `paths_stage_slew_error` | every stage of every path and edge at each corner, (OpenSTA - ngspice) / ngspice | 1% from -10% to +10% for delay, 3% from -30% to +30% for the output slew |
| `signoff_delay_error_on_grid`, `_between`, `signoff_slew_error_on_grid`, `_between` | every delay and slew entry of sign-off's arcs check, (table_ps - ngspice_ps) / ngspice_ps from its report.json, which must have judged these very libraries (by SHA-256) | 0.5% from -5% to +5% |
| `paths_stage_ageing` | every path stage's ngspice delay at tt_150C_1v80_aged10y over the same stage on the fresh netlists | 0.05 from 0.8 to 1.6 |
| `library_ageing` | every cell_rise and cell_fall entry of the aged library at 150 C over the fresh one at the same slew and load | as above |

A value on a bin edge counts in the bin above it, values outside the edges are counted apart rather than dropped, and a missing or NaN value fails the report. Under each error histogram the report lists the classes whose mean lies further than 5% (sign-off's cell bound) from zero.

In `make full` at commit 0beeaf8, every one of sign-off's 2304 delay and slew entries at the six corners lies within 3% of its ngspice run (2.93% at worst). The path stages spread wider. Their delays sit 2.2% to 3.0% fast on the mean at each corner (46 stages a corner), with clkbuf_8's rising output and nor4_2 from C falling the only classes past 5%. Their output slews are where OpenSTA's view of a path departs from ngspice. a2bb2oi_1 with B1 and B2 low passes on a rising slew 56% to 59% above ngspice's, fa_1 CIN to SUM with A and B high a falling one 19% to 32% above, and xnor2_1 A to Y with B high a rising one more than twice ngspice's, each the slowest group's slew of the pin pair that case analysis disables. inv_1's falling slew in chain11, on the other hand, is 10% to 13% short of ngspice's at every corner. At 150 C, ten years of ageing slow the path stages by 1.33 on the mean where the output rises (the pull-up PMOS carries the edge) and by 1.13 where it falls, and the library entries by 1.35 and 1.13.

`pufade worst --paths reports/paths.csv` also ranks the corners by the mean ngspice delay of the three paths over both edges, and `reports/worst_corner.md` sets the two rankings side by side. On the four hot libraries both name tt_150C_1v80_aged10y (1261.23 ps against 1217.43 ps at tt_125C_1v80_aged10y by path), and both put tt_125C_1v80 ahead of tt_150C_1v80.

## Monte Carlo burn-in

Release 4 tests the burn-in slides' claim that an NBTI burn-in narrows the delay spread of an 11-stage inverter chain (their case study 2: 154.7 ps mean, a spread of 10.3 ps fresh and 8.1 ps after, 3000 samples). The mechanism is that a device with a lower threshold has a larger overdrive under stress and shifts more, so the card now carries the slides' combined form as a factor F = ((Vov exp(K2 Vov)) / (Vov0 exp(K2 Vov0)))^n, where Vov = |Vgs| - |Vth| is the device's own overdrive and Vov0 that of a device at the nominal threshold of its model, size and corner. F is 1 for every device without mismatch, so `pufade age`, the ring and every library stay exactly as they were. No source on this machine gives K2 for a device of this form, so the card takes 0 and says so, and the study below sweeps it.

`pufade burnin` runs 100 copies of chain11 (the case file of the paths) at tt_025C_1v80 with the kit's mismatch section (`tt_mm`), in two decks of 50 chains, one a worker, with the seeds of `profiles/burnin.toml`. The kit draws mismatch per device when the netlist is read, and ngspice draws again on every load, so each deck is loaded once, after `setseed`. Every PMOS carries a `Vnbti` source at 0 V from the start. The bench reads each PMOS's threshold (BSIM's `vth`) at the operating point in which its gate is low and it is on, runs every chain fresh on a rising input to the settled stop, sets every source with `alter` to that device's burn-in shift, and runs the same loaded chains again, so the draws are the very same. BSIM's `vth` does not see a gate source, so the thresholds read after the `alter` must equal the fresh ones, and the aged threshold is the fresh one plus its shift. A device's overdrive under stress is the burn-in supply less its threshold at the burn-in temperature, which is taken as the nominal device's there (651.87 mV at 125 C) plus the device's own offset from nominal at the bench's corner (860.06 mV nominal at 25 C).

The burn-in of `profiles/burnin.toml` is the slides' 4.5 hours at 125 C, the top of the kit's qualified range and the card's reference temperature, at 1.8 V, the card's reference supply, because the card states no law for the supply beyond the overdrive term. The input is high half the time, so every PMOS of the chain is stressed half the time.

| Figure | Meaning |
|---|---|
| `mean_fresh_ps`, `sigma_fresh_ps` | mean and sample standard deviation of the 100 chain delays, fresh (row `burnin_sigma_fresh`, printed) |
| `mean_after_ps`, `sigma_after_ps` | the same after burn-in (row `burnin_sigma_after`, printed) |
| `sigma_ratio` | spread after over spread fresh |
| `vth_sigma_fresh_pct`, `vth_sigma_after_pct` | the spread of every PMOS threshold over its mean, the figure of the slides' case study 1 |

In the sign-off of `.ci/run` on a clean clone of commit 737c655, on two cores, the bench gave a fresh mean of 607.95 ps with a spread of 7.308 ps, and 628.86 ps with 7.588 ps after burn-in, a ratio of 1.038, while the PMOS threshold spread went from 1.694% to 1.607% of its mean. The process of its two workers peaked at 3.07 GB. Run on its own on two cores before the sweep was added, it took 1 minute 52 seconds.

`make burnin-sweep` runs the study outside CI: the same decks burned in for 1 and 4.5 hours at K2 of 0, 1.5 and 3 per volt, into `reports/burnin.md` and its plot (run at commit f38a8d2). The claim does not hold under this model. The spread widens after every burn-in, to 1.025 to 1.038 of its fresh value against the slides' 0.786, although the threshold spread narrows a little (to 1.574% at K2 = 3 and 4.5 h). A mismatch sigma near 14.6 mV moves a device's overdrive of about 1.15 V by 1.3%, which moves its shift by n (1/Vov + K2) times that, 0.09 mV at K2 = 0 and 0.39 mV at K2 = 3 on a shift of about 41 mV. The delay spread meanwhile grows about as the mean delay does (by 3.8% against 3.4% at K2 = 0 and 4.5 h).

`tests/burnin.rs` runs two decks of three chains: copies differ, a seed repeats its draws and another draws anew, the thresholds after the `alter` equal the fresh ones, chain 0's delay is the sum of its stage delays, and the mean and spread match a second calculation from the CSV of every chain that the bench writes. Unit tests work out one PMOS's shift from its threshold, the profile and the card in a comment, and check the spread (which fails on equal delays, naming the deck, because a spread of zero means that no mismatch was drawn) and the profile's keys.

## The Id-Vg bench

The Id-Vg bench shows that a `Vnbti` source is a threshold shift of the PMOS and of nothing else. It writes two decks of inv_1, one fresh and one with its PMOS aged by 50 mV through `write_aged`, and sweeps each transistor in the linear region (|Vds| = 50 mV) in 1 mV gate steps. The PMOS current is read at the VPWR source and the NMOS current at VGND, because the drain source carries both.

Vth is extracted twice: by maximum-transconductance extrapolation, less Vds/2, and at a constant current of 100 nA times W/L. The source raises the gate that the PMOS sees, so its Vth in applied Vgs must move by -50 mV. BSIM's operating-point vth does not see a gate source, so we also compare currents: the aged PMOS at Vg = 0.6 V must carry the fresh PMOS's current at 0.65 V. `tests/idvg.rs` holds that to 1%.

| Figure | Meaning | Row |
|---|---|---|
| `shift_error_mv` | The worse of the two methods' distance from -50 mV | `vth_shift` |
| `nmos_shift_mv` | The larger of the two methods' NMOS Vth change | `nmos_untouched` |
| `current_error_pct` | Aged PMOS current at Vg = 0.6 V against the fresh one at 0.65 V | none |
| `pmos_vth_fresh_gm_mv`, `pmos_vth_aged_gm_mv`, `pmos_vth_fresh_cc_mv`, `pmos_vth_aged_cc_mv` | The four PMOS thresholds | none |

For example, at tt_125C_1v80 (`reports/ring.md`, made by `pufade ring --report`) the fresh PMOS reads -678.6 mV by maximum gm and -699.0 mV by constant current, and the aged one reads exactly 50 mV lower by both. The planted fault `nmos_shift` swaps the two name tests of `Polarity::of_model`, so the bench ages the NMOS instead and `shift_error_mv` reads 50 mV.

## Planted faults

`signoff run signoff/bench.toml` plants each patch of `tests/faults/` in a copy of the project and expects a check to fail there.

| Patch | Bug | Caught by |
|---|---|---|
| `nmos_shift.patch` | `Polarity::of_model` tests the names in the wrong order, so the NMOS is aged | row `vth_shift` (50 mV) |
| `dc_in_oscillating.patch` | the running ring keeps the stopped ring's alpha | rows `alpha_error` and `ac_stressed` |
| `flipped_vbs.patch` | Eq. 6 is fed Vbody - Vsource | row `rd_ratio_fwd` |
| `doubled_exponent.patch` | the time exponent is 2n | row `b` (0.344285) |

The doubled exponent shifts the ring's PMOS by 0.62 V at 1e7 s and 1.35 V at 1e8 s, so the ring aged that far no longer gives the 30 crossings that its frequency needs. That range therefore has a bench of its own, `ring_long` (`pufade ring-long`), which fails on the fault as on any failed run, while `pufade ring` stays within 1 s to 1e4 s and gives row `b` its figure. In `signoff run signoff/bench.toml` at commit 21eb559, the fault reads b = 0.344285 against the bound of 0.15667 to 0.17667, and the clean ring reads b = 0.170823 and b_long = 0.184094, as before the split.

## Body bias and Eq. 6

B(Vfwd) in the card comes from our own refit of Eq. 6, R_D = k exp(l Vbs) + m, to Table II of the paper. Only the seven points from 0 V to +0.3 V are used, because Section III.B of the paper says Eq. 6 does not fit the reverse region. The tables are taken from the paper's text by `scripts/extract_tables.py`, which is given the text's path and writes `tests/fixtures/table_ii.csv` and `tests/fixtures/table_iii.csv`. It stops on a garbled table rather than writing a short one.

| Parameter | Our refit | Table III |
|---|---|---|
| k (%) | 0.00976505 | 0.00976 |
| l (1/V) | 14.7922 | 14.8 |
| m (%) | 0.767696 | 0.778 |

The refit is the one written into the card by `pufade eq6 --write-card`, whose comment names its commit. Table III is shown for comparison and is not a pass mark. Over the seven points our refit leaves an RMS residual of 0.0450% against 0.0462% for Table III. With the refit, B(+0.3 V) = 2.05, so a PMOS at +0.3 V forward bias shifts about twice as much as one at zero bias.

## Second opinion

`scripts/second_opinion.py` refits Eq. 6 on the same seven points and Eq. 4 on a `ring_points.csv` with lmfit, once with f0 held at the fresh frequency and once with all three parameters free. It runs `pufade eq6` and `pufade fit-eq4` and exits non-zero, naming the parameter, when any of the nine parameters differs by more than 1% relative. For example:

    target/release/pufade ring
    build/venv/bin/python scripts/second_opinion.py build/ring/ring_points.csv

`make test` runs it through `tests/test_second_opinion.py` on `reports/ring_points.csv`, the points that `pufade ring --report` writes, over the whole file and over the gated range.

## Layout

| Path | Contents |
|---|---|
| `src/ngspice/` | FFI to libngspice, one simulator, the worker pool |
| `src/spice/` | Subcircuit parser, aged-netlist writer, flattening for operating points |
| `src/nbti/` | Model card, stress rule, mission profiles, the ageing step |
| `src/fit/` | Levenberg-Marquardt, Eq. 4, Eq. 5 and Eq. 6, readers of the CSV tables |
| `src/bench/` | Ring bench, Id-Vg bench, waveform measurements, session benchmark |
| `src/liberty/` | Liberty reader, function parser, the kit's header, pins and areas, the writer |
| `src/characterize/` | Arcs, measurements, index grids and their refinement, libraries over the worker pool |
| `src/paths/` | Path cases, their Verilog, SPEF and SDC, the OpenSTA driver and its readers, whole-path ngspice runs, the path figures and report |
| `tcl/` | OpenSTA scripts of `pufade paths` |
| `decks/` | SPICE deck templates (`cell.sp`, `path.sp`) |
| `profiles/` | Mission profiles, and the burn-in profile |
| `grids/`, `liberty/` | Committed index grids and Liberty samples |
| `cells/` | The family lists that `pufade cells` writes |
| `scripts/` | Extraction of Tables II and III, the lmfit second opinion, the Yosys script of `pufade map`, the plots of the ring sweep and of the path histograms, and `shard.sh`, one shard of a library |
| `signoff/` | Sign-off configuration, the locked limits and `pending` |
| `tests/` | Integration tests, `cases/` for inputs we write (`cases/paths/` the path cases, `cases/sta/` OpenSTA scripts of the tests), `fixtures/` for files from elsewhere (`fixtures/spice/` holds the mission cells as `signoff extract` writes them), `faults/` for planted bugs |
| `doc/` | Design notes, with the project's review table in `design_review.rst` |
