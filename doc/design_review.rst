Design review
=============

This table follows each finding of the reviews of the plan and of the landed tree to the fix in pufade and the test or run that covers it. A finding whose part is not built yet says so, and its part stands in ``signoff/pending``.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The AC row divided by the shift of the loop PMOS, which is not stressed in the stopped ring, so it read 0 on every build and on every natural form of the DC-where-oscillating fault.
     - high
     - The ring_ac bench takes each PMOS's alpha from a transient of the running ring, as the share of 20 periods in which the card's rule (Vgs <= -0.9 VDD, the higher channel terminal as source) holds. In the same run ``meas`` finds the crossings of the loop PMOS's Vgs against VPWR at the card's threshold, and we pair them into low intervals over 20 whole periods of the gate. It counts five PMOS above alpha 0.1, the enable PMOS at 0, and prints R_D(AC)/R_D(DC). In ``signoff run signoff/bench.toml`` the loop PMOS's alpha is 0.4001 against a measured low share of 0.3980, and the ratio is 2.363. The two differ because near the gate's edges the NAND output rises above VPWR, and the card's rule then takes it as the source.
     - Rows ``ac_stressed`` and ``alpha_error``, faults ``dc_in_oscillating_alpha`` and ``dc_in_oscillating_stressed``, ``alpha_of_a_square_wave``, ``no_stress_while_the_source_is_low``, ``gate_near_mid_rail_is_not_stressed``, ``stress_starts_at_the_card_threshold``, ``crossings_pair_into_low_intervals`` and ``garbled_or_missing_crossings_fail`` in ``src/bench/ring_ac.rs``, ``tests/ring_ac_hand.rs``
   * - 2
     - A half-step check of the absolute ring frequency failed on a clean ring, from integration error common to every point of the fit.
     - high
     - ``resolution_pct`` compares R_D at 1 s between the step (0.4 ps) and half of it. The absolute difference is printed as ``f0_step_difference_ppm`` and does not gate.
     - Row ``resolution`` of ``signoff run signoff/bench.toml``
   * - 3
     - CI did not fit in 60 minutes on two cores, and ``.lib sky130.lib.spice tt`` cost about 10 s a load.
     - high
     - ``kit::model_header`` includes the files of the corner's section directly. The ring bench splits its points into fixed chunks over the workers. CI characterises the sample (the eight cells at tt_025C_1v80, tt_150C_1v80 and tt_150C_1v80_aged10y) on the committed grids in ``grids/``, which ``pufade grid`` refines outside CI. ``make full`` signs off all six corners with ``signoff/full.toml`` outside CI.
     - The step times that ``.ci/run`` prints, and ``reports/characterize_perf.md``
   * - 4
     - Bench rows at aged corners would see gate sources already in place, so nothing was stressed, and ``@m[vgs]`` is a magnitude for a PMOS.
     - high
     - ``signoff/bench.toml`` holds fresh corners only, Vgs is taken from node voltages (the higher of drain and source is the PMOS's source), and the stress analysis refuses a netlist with NBTI sources.
     - ``aged_netlist_is_refused_by_the_stress_analysis`` in ``tests/ring_stress.rs``, ``threshold_of_the_rule`` and ``source_is_the_higher_terminal`` in ``src/nbti/stress.rs``, row ``dc_stressed``
   * - 5
     - The doubled-exponent and flipped-Vbs faults could pass when b was judged against the card's own n or Eq. 6 was refitted at run time.
     - high
     - Row ``b`` is bounded by the locked limits around 1/6, not by the card. The ring never refits Eq. 6. It reads k, l and m from the card, which only ``pufade eq6 --write-card`` writes.
     - Fault ``flipped_vbs`` (row ``rd_ratio_fwd``, 0.962 in ``signoff run signoff/bench.toml``). Fault ``doubled_exponent`` (row ``b``, 0.344285 in ``signoff run signoff/bench.toml`` at 21eb559). The long range, where the doubled shift stops the ring, is the bench ``ring_long`` of its own (R8).
   * - 6
     - With f0 free the ring's non-linearity alone puts b at about 0.176, so the row passed or failed by chance.
     - medium
     - The gated fit holds f0 at the simulated fresh frequency. The free fit is printed as ``b_free``.
     - Rows ``b`` and ``b_free``
   * - 7
     - A was multiplied by t^n with t in seconds, and temperatures in Celsius would give a factor of 6.4 at 150 C.
     - medium
     - dVth = A exp(-Ea/k (1/T - 1/Tref)) B(Vfwd) (alpha duty t / t0)^n with t0 = 1,000 s and temperatures in kelvin.
     - ``shift_at_t0_under_dc_stress_is_a`` and ``arrhenius_factor_at_150c`` in ``src/nbti/model.rs``, row ``rd_1000s``
   * - 8
     - ``pufade worst`` compared each library at its own table centre, so the wrong corner could be named in both orders.
     - high
     - ``pufade worst`` reads every library at the same absolute slews and loads, 5 by 5 geometric points over the range that every library's table covers, for cell_rise and cell_fall of each timing group that all of them hold, and names the corner with the greatest mean delay there, with its margin over the next.
     - ``two_libraries_in_both_orders``, ``three_libraries_in_all_six_orders`` and ``differing_grids_are_read_at_common_points`` in ``src/liberty/worst.rs``
   * - 9
     - ngspice runs two threads whatever OMP_NUM_THREADS says, and a ``.spiceinit`` in the root overrides sign-off's.
     - medium
     - Every instance gets ``set num_threads=1`` before it loads anything, and the repository root holds no ``.spiceinit``.
     - ``one_thread`` in ``tests/ngspice_session.rs``
   * - 10
     - BSIM's operating-point vth does not see a gate source, so a second check built on it cannot work.
     - medium
     - The idvg bench compares the aged PMOS's current at Vg = 0.6 V with the fresh PMOS's at 0.65 V, beside Vth extracted from Id-Vg sweeps by maximum gm and by constant current.
     - ``aged_current_is_the_fresh_current_at_the_moved_gate`` in ``tests/idvg.rs``, rows ``vth_shift`` and ``nmos_untouched``, fault ``nmos_shift``
   * - 11
     - The path-shift row at 10% let a 12% shift pass while the gate tolerance bar was 13.6%.
     - medium
     - Not built yet (release 3). The bench will compute the bar from the fresh stage delays and print ``shift_margin``.
     - Row ``path_shift_margin``, listed as not built yet
   * - 12
     - Refinement at 2% with no time floor chased simulator noise at small values.
     - medium
     - ``pufade grid`` adds a point only where a centre misses by more than the larger of 2.5% and 1 ps, on the axis whose curvature explains more of the miss, up to 14 points an axis. Grid, centre and characterisation runs share one step rule (finding 16).
     - ``miss_limits`` (2.4% and 2.6% at 100 ps, 0.9 ps and 1.1 ps at 20 ps) and ``splits_stop_at_fourteen_points`` in ``src/characterize/grid.rs``, ``centre_misses_at_the_limits`` and ``noisy_surface_fails_naming_its_misses`` in ``src/characterize/refine.rs``
   * - 13
     - The ring bench re-ran the bias sweep and the calibration in every fault run.
     - medium
     - The ring bench holds only the DC set. ``pufade calibrate`` runs outside CI, and row ``rd_1000s`` checks the committed A with the 1,000 s run the bench makes anyway. ring_ac and ring_bias (0 V and +0.3 V only) are benches of their own, and the sweep over Table II is the study ``pufade ring --sweep`` outside CI.
     - Row ``rd_1000s`` and the CI step times

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - #
     - Case
     - Where it stands
   * - 1
     - Nothing holds the shifts written into aged cells. A wrong sign of the temperature exponent, or p swapped with 1 - p, would still sign off, because the ring runs at Tref and both profiles use p = 0.5.
     - ``every_dvth_of_an_aged_nor4_2_matches_a_hand_calculation`` in ``tests/age.rs`` ages nor4_2 through ``pufade age``'s own code at 150 C, duty 0.6 and probabilities A 0.1, B 0.3, C 0.7 and D 0.9, and compares each of the eight Vnbti sources with a hand calculation within 1%. The test derives the alphas from a closed form of the stack, which counts the stack nodes that float up between two off devices. ``make planted-faults``, which ``make test`` runs, plants a flipped temperature exponent, p swapped with 1 - p and a dropped duty in a copy of the project, and each must make that test fail.

Findings of the second review of the plan
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Failing case
     - Fix
     - Test or run
   * - 14
     - A ``bg_halt`` sent from the data callback blocked for about 1 s and failed, and a halt from the worker thread cost about 18 ms a run.
     - Each characterisation transient carries ngspice breakpoints: ``stop when`` on the settled conditions and ``stop after`` on the point budget, so ngspice pauses the run in its own thread. The data callback only counts points, and the halt from the worker thread stays as a second limit 100 points later.
     - ``a_stop_condition_pauses_the_run_where_it_holds`` and ``a_run_past_its_budget_fails_within_a_second`` in ``tests/ngspice_session.rs``, ``a_run_past_its_budget_fails_naming_its_point`` and ``a_run_that_never_settles_fails`` in ``tests/settled_stop.rs``
   * - 15
     - A stop at the output's 99% left out most of fa_1's energy, because its internal nodes keep drawing charge.
     - A run stops once the ramp has ended, the output is within 1% of its rail and the cell's own draw (VPWR current less the load's charging current, from a B source in the deck) is within 0.1 uA of the final state's operating point. The charge still due to the load is taken from the output voltage where the run stopped.
     - ``fa_1_settles_at_the_smallest_point`` and one point of each other mission cell in ``tests/settled_stop.rs``, against a 20 ns window. a2bb2oi_1 misses the 2% energy bound and stands in ``signoff/pending``
   * - 16
     - The characterisation budget did not hold at a 2 ps step.
     - The step is ngspice's own truncation-error control under a 10 ps ceiling, with chgtol 1e-16 C and trtol 1, because the default chgtol of 1e-14 C leaves the error control idle on a cell's internal nodes. One job is one arc, and a worker keeps its deck between jobs of one cell and corner.
     - ``step_rule_on_clkbuf_8_against_a_1_ps_step`` and ``step_rule_on_xnor2_1_against_a_1_ps_step`` in ``tests/settled_stop.rs``, ``reports/characterize_perf.md`` and the CI step times
   * - 17
     - ngspice keeps every plot, so memory grew with each run of a long session.
     - Every run destroys the plots before it starts, and a transient destroys its own plot once its vectors are read. ngspice also keeps every circuit it has loaded, so a load removes the circuit before it with ``remcirc``.
     - ``a_load_removes_the_circuit_before_it`` in ``tests/ngspice_session.rs``, and the peak memory per worker at the first and last job in ``reports/characterize_perf.md``
   * - 18
     - ``pufade worst`` refused libraries with a cell left out of one of them.
     - The comparison runs over the cells and timing groups that all libraries hold, prints each one it left out with the corners that lack it, and fails only when nothing is shared.
     - ``a_cell_left_out_of_one_library_changes_nothing`` (in both orders) and ``nothing_shared_fails`` in ``src/liberty/worst.rs``

Findings of the third review of the plan
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Failing case
     - Fix
     - Test or run
   * - 19
     - A SPEF net with wire capacitance and no resistor is not annotated as a whole in OpenSTA, with no warning. In the paths' own probe it kept the load pins' capacitance and lost the wire (``OpenSTA finds 0-0 pF of wire, the case gives 0.001 pF``).
     - Each net of a path's SPEF ties its wire capacitance on an internal node to every pin and port of the net by a 1 mOhm resistor. Before timing, ``pufade paths`` checks that every net but the input is annotated and that each net's total capacitance is its wire plus the Liberty capacitance of the pin it feeds, for the edge, or the output load.
     - Planted faults ``spef_without_wire`` and ``spef_without_resistors`` in ``make planted-faults``, each failing ``mixed1_times_each_stage_on_its_own_group_and_load`` in ``tests/sta_paths.rs``
   * - 20
     - ``read_sdf`` applies an IOPATH without COND to every arc between its two pins, so an unconditional entry overwrote the conditional ones of a non-unate or multi-state pin pair.
     - Every side state and sense of a pin pair with more than one gets its own timing group with ``when`` and ``sdf_cond``, and no unconditional group stands beside them. The writer refuses a pin pair whose conditions leave out, repeat or mislabel a state.
     - ``sdf_round_trip_keeps_every_conditional_arc`` and ``case_analysis_picks_the_state_group`` in ``tests/opensta.rs``, ``bad_conditions_fail`` and ``each_state_keeps_its_own_tables_in_either_order`` in ``src/liberty/writer.rs``
   * - 21
     - A conditional group missing at one corner, or a ``when`` that does not match the state a path holds, sends OpenSTA to another group with no warning.
     - OpenSTA takes the group of the state that case analysis sets. Before timing, ``pufade paths`` reads every group of each stage's pin pair with ``report_edges`` and fails, naming cell, arc and corner, unless the one group left enabled is the stage's own. A path cell missing from a library fails the path, and ``path_error`` has no pending route.
     - ``case_analysis_picks_the_state_group`` in ``tests/opensta.rs``, ``a_stage_on_another_group_fails_naming_it`` and ``a_library_without_a_path_cell_fails_naming_it`` in ``tests/sta_paths.rs``
   * - 22
     - Burn-in before and after were not like for like, because of BSIM's vth, the redraw of mismatch on every load and off PMOS.
     - Each deck of 50 chains is loaded once after ``setseed``, with a 0 V NBTI source on every PMOS. Each PMOS's threshold is read at the operating point in which it is on, and the burn-in shifts are set with ``alter`` in the same loaded circuit, so the fresh and burned-in runs share their draws. The aged threshold is the fresh one plus its source.
     - ``two_small_decks_repeat_their_draws_and_add_up`` in ``tests/burnin.rs`` (copies differ, a seed repeats its draws, the thresholds read after the ``alter`` equal the fresh ones)
   * - 23
     - The Monte Carlo budget could not hold.
     - Two decks of 50 chains, one a worker, one rising edge to the settled stop, and the K2 and time sweep outside CI (``make burnin-sweep``).
     - The bench took 1 minute 52 seconds on two cores with a peak of 3.07 GB for the process of two workers. The sign-off step of ``.ci/run`` on a clean clone of 737c655, with the burn-in and paths benches, took 151 s on two cores, and the whole run 2156 s

Findings of the fourth review of the plan
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Failing case
     - Fix
     - Test or run
   * - 24
     - The kit's slow and fast corners cannot meet the 10% median with the kit's present models, so a family run there would be lost.
     - ``make process`` characterises the sample at ss_100C_1v60 and ff_n40C_1v95 before any family runs there and holds it to the kit's tables with sign-off's reference check, once at nominal res and cap and once at the keys ``res`` and ``cap`` (high at ss, low at ff). Both corners miss, so ``signoff/process.toml`` writes neither, and ``signoff/pending`` lists both with their medians and the other corners of each process as not written. No corner is marked ``unlike_kit``.
     - ``make process`` at e75c714: medians 10.93% at ss_100C_1v60 and 17.34% at ff_n40C_1v95 at either res and cap setting, and ``reports/process_corners.md`` from that run. Families run at tt_025C_1v80 and tt_150C_1v80_aged10y only.
   * - 25
     - The writer copied the tt header's ``voltage_map``, so a library at 1.6 V said 1.8 V for VPWR and VPB and failed sign-off's liberty check on every cell.
     - ``KitHeader::at_supply`` moves every map entry at the header's supply to the corner's VDD and keeps the grounds at 0 V, and ``nom_voltage`` and the operating conditions follow the corner. Each library is read back before it is written and ``check_supplies`` refuses it unless every supply attribute agrees with its corner.
     - ``a_library_at_1v6_reads_back_every_supply_at_1v6`` in ``src/liberty/writer.rs``, ``every_supply_entry_follows_the_corner`` in ``src/liberty/kit.rs``, ``one_entry_left_at_1v8_fails_naming_it`` and ``a_microvolt_is_the_limit`` in ``src/liberty/supplies.rs``. Sign-off's liberty check passed on both process corners in ``make process``.
   * - 26
     - The budgets of release 5 did not fit: every grid refined again at every corner, and the CI budget without the family representatives.
     - Families run at two corners and are refined once. Each family is one issue, measured under five hours on eight cores, the complex family is cut in two by input count, and the characteriser's cost comes first. A representative joins CI only where a family brings a new kind of arc or pin.
     - The inverters family: ``make grids FAMILY=inverters`` at 7de72ce took 12 minutes 10 seconds and ``make library FAMILY=inverters`` at fab26f8 5 minutes 33 seconds on eight cores, refined once over its corners and the fresh twin of the aged one. The other families and the characteriser's cost are not built yet.
   * - 27
     - Sign-off does not simulate ``three_state_disable`` arcs or an output's capacitance, so a disable delay at 50% instead of 10% or swapped 0-to-Z and 1-to-Z tables would pass.
     - A second simulation of one disable entry on each edge and of Z's capacitance with the driver off, tight enough to catch a factor of 2 or a swapped edge, with planted patches for both faults.
     - Not built yet: the three-state cells and their tests.
   * - 28
     - Holding a disabled Z at half the supply hides the stress of einvn_1's data PMOS on a bus held high, so its shift came out 7% to 12% low.
     - A profile gives each three-state output its bus's high probability while disabled (``bus_high``, 0.5 by default), and each disabled vector runs with Z driven to each rail, weighted by it.
     - Not built yet: the three-state cells and the hand calculation of einvn_1's shifts in ``tests/age.rs``.

Findings of the review of the landed tree
-----------------------------------------

A review of the first landed characteriser and benches found these faults in parts that the plan describes. Each was shown by running the code or a mutated copy of it, or by reading the code and the written Liberty.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Failing case
     - Fix
     - Test or run
   * - R1
     - An ngspice command that printed an error (``alter`` of a device that does not exist, a bad ``option``) returned success, and the next run measured the old circuit, so a misnamed NBTI source left the ring unaged.
     - ``Simulator::command`` fails on any error line printed after it, and the circuit is void until the next load.
     - ``alter_of_a_missing_device_fails`` and ``run_after_a_failed_option_fails`` in ``tests/ngspice_session.rs``
   * - R2
     - The running ring used its own stress rule (gate below VDD/2), not the card's, and its independent measure applied the same threshold to the same waveform.
     - See finding 1 above.
     - See finding 1 above.
   * - R3
     - Nothing held the written transitions, energies, leakage and pin capacitances to a second simulation, so thresholds of 10% and 90%, swapped power tables or swapped capacitances passed.
     - ``tests/second_simulation.rs`` reads the written Liberty of inv_1 back and compares one point of each figure with decks written in the test.
     - ``liberty_of_inv_1_against_second_simulations`` (delays and transitions by ``meas`` TRIG/TARG within 1%, energies by ``meas integ`` within 2%), ``pin_capacitance_of_each_edge``, ``leakage_of_each_state_and_supply`` and ``max_capacitance_gives_the_maximum_transition``
   * - R4
     - Each table entry took the slowest-delay state's transition and energy by an untested comparison of its own.
     - Every table takes its own worst side state through one tested function, and the delay is the slowest state's, as sign-off takes it.
     - ``every_table_takes_its_own_worst_state`` in ``src/characterize/run.rs``, ``greatest_side_state`` in ``src/characterize/arcs.rs``
   * - R5
     - The measurement's thresholds and units were fixed in code while the writer copied the kit's header.
     - ``Thresholds::from_header`` builds them from the header that is written and refuses units other than ns, V, pF and nW, or a slew derate other than 1.
     - ``thresholds_follow_the_header`` and ``unsupported_headers_are_refused`` in ``src/characterize/measure.rs``
   * - R6
     - max_capacitance lay beyond the last load index at tt_150C_1v80, so legal loads were extrapolated.
     - The start index ends at the greatest max_capacitance of the sample's corners plus 1%, and ``pufade characterize`` refuses an index that stops short of it.
     - ``last_load_covers_the_greatest_max_capacitance`` in ``src/characterize/grid.rs``, ``a_grid_short_of_max_capacitance_is_refused`` and ``committed_load_indices_reach_max_capacitance`` in ``tests/characterize.rs``
   * - R7
     - A failed long-range ring run only left out ``b_long``, and ``pufade grid`` saved a grid whose centres still missed.
     - Both commands fail, naming the failed run or every centre that misses. The long range (1 s to 1e8 s) is the bench ``ring_long`` of its own, so that its failure leaves ``pufade ring`` its figures (R8).
     - Fault ``doubled_exponent`` (row ``b``, see R8), ``noisy_surface_fails_naming_its_misses`` and ``rounds_beyond_the_limit_fail`` in ``src/characterize/refine.rs``

Findings of the third review of the landed tree
-----------------------------------------------

A review of the tree after the aged Liberty landed read the code and ran mutated copies of it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Failing case
     - Fix
     - Test or run
   * - R8
     - With every failed run failing ``pufade ring``, the doubled exponent stopped the ring in the long range, so sign-off got no figure from the bench, and the fault was caught by the command's failure instead of on a value.
     - ``pufade ring`` runs 1 s to 1e4 s only. ``pufade ring-long`` runs the same ring over 1 s to 1e8 s as the bench ``ring_long`` and prints ``b_long``, which the locked limits read as ``ring_long.b_long``.
     - Fault ``doubled_exponent`` with ``fails = "spec:b"``: b = 0.344285 against 0.15667 to 0.17667 in ``signoff run signoff/bench.toml`` at 21eb559, where the clean ring gives b = 0.170823 and b_long = 0.184094
   * - R9
     - Nothing held the body bias of ``pufade age``. VPB at VDD plus the bias, or Vfwd fed to the card as minus the bias, passed every test, because every profile and case used 0 V.
     - A hand calculation under 0.3 V of forward body bias, with B(+0.3 V) worked out from the card's k, l and m.
     - ``a_forward_biased_inv_1_matches_a_hand_calculation`` in ``tests/age.rs`` (537.94 mV, and VPB read at 1.5 V), fault ``flipped_body_bias`` in ``make planted-faults``. The negated Vfwd gave 259.19 mV and failed the same test in a mutated copy.
   * - R10
     - An aged netlist recorded neither the model card nor the profile's signal probabilities, so after ``pufade calibrate``, ``pufade eq6 --write-card`` or an edit of the profile, ``pufade characterize`` went on with the old shifts and the Liberty named the profile as current.
     - The aged netlist records the path and SHA-256 of the profile file and the model card beside the extraction's. ``pufade characterize`` refuses it, naming the file, when any of the three reads differently, and the aged Liberty is noted only when every cell of the corner records the same profile and card.
     - ``a_card_changed_after_ageing_stops_the_characteriser`` in ``tests/age.rs``, ``provenance_reads_back_and_fails_on_each_changed_file`` in ``src/spice/aged.rs``
