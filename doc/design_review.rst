Design review findings
======================

This table follows "Design review of the fatgate architecture", its sections Findings (R1 to R13), Found while writing the plan (P1 to P4), Review of the two-parameter fit and the foundry rungs (P5 to P8, F1 to F5) and Review of the matrix, internal power and later work (M1 to M6), and four cases of a second review (S1 to S4). For each it gives the failing case, the severity the review gave, the fix and what covers it. Findings that the reviews did not rate are marked "not rated". A test is named by its file and function, and a run by its command. "not built yet" means that the covering test does not exist, and the part then stands in ``signoff/pending`` under the key given. Figures in the case column are the reviews' own, and figures from this project's runs name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 38

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - ``pfet_01v8`` at 1.00/0.15 um cannot be shifted onto ``pfet_01v8_hvt`` within 5%, because one VTH0 shift that matches Ion leaves Ioff more than doubled and the best single shift leaves both about 12% off.
     - high
     - A second fitted parameter, ``mu`` on the copy's ``mulu0``, is solved with ``dvt`` by Newton iteration until both currents lie within 0.1%. That two-parameter fit is the proof and an accuracy gate for both pairs. The study's one-parameter fit and the Ion-only shift are reported beside it and not judged.
     - ``fatgate verify fits`` in ``.ci/run``, which fails on any miss of either pair. ``src/verify/fits.rs`` ``every_pair_is_a_gate``, ``device_bound_in_both_orders`` and ``edge_bound_limbs``. ``tests/fits.rs`` ``both_pairs_fit`` and ``proof_fit_recovers_a_known_step``. In ``fatgate build --sample ci`` at commit 7319f78, the p-channel pair fits at dvt -343.4 mV and mu 1.3779 with Ion and Ioff within 0.01%, and its one-parameter fit at -298.9 mV leaves Ion -11.3% and Ioff +12.8% (``reports/fits.md``).
   * - R2
     - The fitted LVT inv_4 falls 12.7% slower than the same cell with real devices, while the mean of its two edges agrees within 2.1%.
     - high
     - Each edge is judged on its own. The LVT rung is now built from foundry devices (P5), so the fitted steps are judged one channel at a time.
     - ``fatgate verify fits`` judges the rising and the falling delay of inv_4 apart for each fitted pair. ``src/verify/fits.rs`` ``edge_bound_limbs`` and ``table_and_csv_carry_every_quantity``, and ``src/cell/bench.rs`` ``edge_bound_is_the_larger_limb``. ``reports/fits.md`` gives both edges of both fits of each pair.
   * - R3
     - Between gmin 1e-15 and 1e-16, correct femtoampere leakage of nand3_2 and inv_4 and the Ioff of ``nfet_01v8`` at the HHVT shift differ by more than 1%, so a 1% rule rejects them.
     - high
     - The two runs must agree within 1% or 0.05 pA, whichever is larger, and signoff's ``[spice]`` sets the same gmin.
     - ``src/cell/measure.rs`` ``gmin_limbs`` and ``src/verify/fits.rs`` ``gmin_pair_rule``, each with pairs just inside and just outside both limbs. The device sweep holds the Ioff of every table to the same rule with a second operating point at gmin 1e-16 (``src/device/sweep.rs``). ``options = "gmin=1e-15"`` in ``signoff/fatgate.toml``. nand3_2 is characterised at both CI corners, and its eight leakage states pass the rule in the build and again in ``fatgate verify leakage``, whose ``gmin_runs_agree_within_one_percent_or_a_twentieth_of_a_picoamp`` and ``a_twentieth_of_a_picoamp_at_a_femtoamp_state`` test both limbs.
   * - R4
     - Three xor2_1 stages timed in OpenSTA with one non_unate arc per input come out 31% slower than with the arcs split by ``when`` on B.
     - high
     - Every arc whose sense depends on a side input (xor2_1 A and B, mux2i_1 S) is written once per side state with its ``when``, and the chain ties side inputs to constants.
     - ``src/cell/logic.rs`` ``senses_that_depend_on_a_side_input_split_the_arc`` gives xor2_1 one arc per side state with complementary senses and mux2i_1 a split S beside unsplit A0 and A1, and ``src/liberty/writer.rs`` ``when_is_written_where_given`` covers the writing of ``when``. signoff's arcs check holds each split arc of xor2_1 and mux2i_1 to its own side state at both CI corners in ``.ci/run``. ``fatgate rings --sample ci`` in ``.ci/run`` times the mux2i_1 chain against its ring at both CI corners, within 2.75% and 4.87% in ``fatgate rings --sample ci --stages 11 --jobs 2 --no-cache`` at commit c37024c (``reports/rings.md``), and ``tests/rings.rs`` ``every_chain_is_timed_with_its_tied_arc`` times every chain with its tied arc. In ``fatgate rings --sample full --jobs 6`` at commit e04efe4, on the libraries of the release build at commit 59f5c60, the xor2_1 chains came within +1.04 to +4.57% of their rings and the mux2i_1 chains within +0.86 to +9.02% at the 35 corners.
   * - R5
     - Device tables with 0.2 V gate steps put ``nfet_01v8`` near threshold more than five times off a direct run, and an Id-Vgs table with two drain values is 30% off.
     - high
     - One two-dimensional table at 10 mV in both axes with VDD included, interpolated in ``ln(abs(Id))`` along Vgs.
     - ``fatgate verify devices`` in ``.ci/run``, which plays back six off-grid points of every table against the ngspice binary within 5%, and the ``transposed_table`` ``[[fault]]`` entry. ``src/device/table.rs`` ``off_the_grid_in_both_axes``, ``in_the_last_interval_of_each_axis`` and ``points_outside_fail``, ``src/verify/tables.rs`` ``playback_just_past_its_bound_fails`` and ``worst_playback_in_both_orders``, ``tests/devices.rs`` ``table_plays_back_the_review_points`` and ``tests/tables.rs`` ``own_runs_agree_with_a_swept_table_and_catch_it_transposed``. In that test, at the review's point (1/0.15 um, Vgs 0.5 V, Vds 0.905 V), the table gives 35.288 nA against 35.288 nA direct, and at Vgs 1.205 V it lies 0.009% low. After ``fatgate build --sample ci`` at commit 2615724 the worst of 630 playback points was -0.078% (``nfet_01v8_w1.00_l0.17_b06.csv``, Vgs 0.5937 V, Vds 1.7962 V).
   * - R6
     - The eight cells have 34 (arc, side state) pairs, not 19, so a corner costs far more than first budgeted.
     - high
     - The budget counts pairs, and the CI sample is two corners.
     - ``.ci/run`` prints its wall time and cores on every run. ``fatgate build`` prints, for each cell and corner, its table transients and their worker time. A table point of 15 loads costs 1.9 s of worker time, three load groups at 0.62 to 0.63 s a transient (``fatgate build --sample ci --no-cache`` at commit 7319f78 on 8 cores), above the 0.5 to 1.7 s planned, so a corner of eight cells would take about 32 core-minutes. In ``fatgate build --sample ci --no-cache --jobs 2 --bench`` under two cores at commit 99044cd the five cells of the CI sample, 12 pairs, took 296 and 299 s of worker time a corner, most of it in circuit loads that grew slower within each worker. With workers retired after 16 loads, the same build at commit 3e074f2 took 121 and 113 s a corner, about 10 s a pair. With all eight cells and 34 pairs, the same build at commit 56e041c took 446 s of worker time at ``tt_svt_b00`` and 441 s at ``tt_hsvt_b10``, about 7.4 core-minutes a corner against the planned 20, so the row ``project:budget:corner_time`` is removed. That estimate stands in ``signoff/pending`` as ``project:budget:corner_time``, and mux2i_1, xor2_1 and a2bb2o_1 are not built yet.
   * - R7
     - ``reset`` at every point costs 0.07 to 0.72 s, so sweeps and cell tables spend most of their time re-parsing.
     - high
     - Device sweeps use nested ``.dc``, cell points use ``alter`` on the sources, and ``reset`` runs once per variant.
     - ``tests/step.rs`` ``pwl_alter_takes_effect_without_reset``. ``fatgate build`` prints the worker time per table transient. The device sweep loads one circuit a supply and bias job, sets the bias by one ``alterparam`` and ``reset``, and takes each table from one nested ``.dc`` (``src/device/sweep.rs``, ``tests/devices.rs`` ``biased_sweep_crosses_the_bin_edge_like_a_fresh_load``). ``fatgate bench devices --jobs 2`` at commit 2615724 swept all 165 tables, 7 709 565 points, in 30.1 s on two cores with 10 circuit loads, 256 509 points a second and 93.8% of the wall time inside ngspice (``reports/device_throughput.md``).
   * - R8
     - A 10 ps step cap puts slews of nand2_1 and inv_4 more than 2 ps off at light loads.
     - high
     - The maximum step is a fifth of the fastest output slew the deck can produce, with the lightest loads in a deck of their own where that is faster.
     - ``tests/step.rs`` ``halving_the_step_moves_no_table_entry``, which runs one 15 by 15 inv_4 table at the product's steps and at half of them and allows no entry to move more than 0.5 ps. The loads are split into three decks of five, each with its own step. A fifth of the output slew alone moved heavy-load entries by 0.9 ps when halved, so the step is also held to 5 ps and to a fifth of the input slew.
   * - R9
     - a2bb2o_1 with A2_N and B1 low inverts A1_N, so a ring of 11 stages and an inv_4 would latch.
     - medium
     - a2bb2o_1 rings are driven at A1_N with A2_N and B1 low, and buf_1 gets no ring.
     - ``src/osc/ring.rs`` ``an_even_ring_is_refused`` and ``a_tie_that_makes_a_stage_follow_its_input_is_refused``, and ``tests/rings.rs`` ``every_tie_passes_the_parity_check_of_both_samples``, which checks every ring's parity from the committed libraries' functions before anything is simulated.
   * - R10
     - A ``netlist`` inside a ``[[corner]]`` fails ``signoff validate`` as an unknown setting.
     - medium
     - One ``netlist = "build/netlists/{corner}/{cell}.spice"`` under ``[library]``.
     - ``signoff/fatgate.toml`` holds the key under ``[library]``. ``signoff run signoff/fatgate.toml`` in ``.ci/run`` reads the configuration and stops on an unknown key. ``.ci/run`` does not run ``signoff validate`` on its own.
   * - R11
     - A fault that lengthens only p-channel devices moves inv_4 at ``tt_hhvt_b10`` past 5% only at 1.5 ns slew with 5 fF, and moves its leakage by femtoamperes.
     - medium
     - The bias check's fixed points include the largest slew with the smallest load, and it checks each device's length.
     - ``fatgate verify bias`` and the ``p_only_bias`` ``[[fault]]`` entry, run by ``signoff run``. In ``signoff run signoff/fatgate.toml`` at commit 92ba3f8, with the HHVT rung on threshold targets, the fault moved inv_4's falling delay at ``tt_hhvt_b10`` by 18.2% at 1.5 ns with 0.5 fF and by 6.4% at 1.5 ns with 5 fF, and at ``tt_hsvt_b10`` by -15.3% and +48.3% at the same points. No point with a faster slew failed, so the catch on delay rests on the 1.5 ns slew. ``tests/verify.rs`` ``synthetic_corner_passes_and_p_only_bias_is_found_by_length`` covers the length comparison.
   * - R12
     - If the writer drops every cell with a pending row, a mended cell never returns and a new project writes empty libraries.
     - medium
     - Every run characterises and checks every cell, excludes by its own errors and prints the rows it excluded, and CI compares them with ``signoff/pending``.
     - ``src/pending.rs`` ``exclusions_must_match_both_ways``, and ``fatgate pending --sample ci`` in ``.ci/run``. The build leaves a cell out when its characterisation fails, and ``fatgate exclude`` leaves it out when signoff's arcs check fails it on the candidate library (S4).
   * - R13
     - With an empty HOME, cargo does not start because rustup finds no toolchain.
     - medium
     - ``.ci/run`` exports ``RUSTUP_HOME=/root/.rustup`` and a ``CARGO_HOME`` inside the clone.
     - ``.ci/run``, run from a clean clone with an empty HOME.
   * - P1
     - Yosys (ABC) cannot map onto a library of the six specified cells, because it finds no buffer and no two-input NAND, AND, OR or NOR.
     - not rated
     - The library carries buf_1 and nand2_1.
     - ``fatgate verify mapping`` in ``.ci/run``, which maps ``synth/small.v`` onto every written library and fails on any Yosys warning or error, a cell outside the library or an unmapped gate. ``tests/mapping.rs`` ``an_inverter_alone_cannot_be_mapped`` shows the failure with ABC's line, and ``small_maps_onto_an_inverter_a_buffer_and_a_nand`` the mapping.
   * - P2
     - ``alter`` of a device's ``l`` across a model bin edge stops with "no model available" and leaves the old current in place.
     - not rated
     - Length is changed only by ``alterparam`` of a netlist parameter followed by ``reset``, which selects the new bin.
     - ``tests/routes.rs`` ``length_crosses_a_bin_edge_by_parameter_and_reset``. The same test shows that under the kit's ``scale=1u`` any ``alter`` of ``l`` stops with "no model available", inside a bin too, and the engine fails such a job. The device sweep changes length only by ``alterparam`` and ``reset``, reads back each copy's bin with ``showmod`` and fails on a bin other than the one the model file gives (``src/device/sweep.rs`` ``read_back_must_name_the_same_bin``, ``src/kit/bins.rs`` ``kit_bins_at_the_edges``). ``tests/devices.rs`` ``biased_sweep_crosses_the_bin_edge_like_a_fresh_load`` sweeps ``nfet_01v8`` and ``pfet_01v8`` at 1/0.17 um with an 8% bias into bin 39 and finds every table point within 1e-6 of a fresh load at 0.1836 um.
   * - P3
     - ngspice ignores an unknown parameter on a subcircuit call without a message, so ``dvt`` or ``delvto`` on a kit device call does nothing.
     - not rated
     - The generated ``fatgate_`` device copies take ``dvt``.
     - ``src/flavour/devices.rs`` ``generated_file_differs_from_the_kit_by_three_edits`` and ``delvto_must_be_one_braced_expression``, and ``tests/routes.rs`` ``shift_by_copied_device_equals_shift_by_alter``.
   * - P4
     - Loading the tt models through ``.lib`` takes many times longer than including the same files directly.
     - not rated
     - Decks include the ``tt`` section's files directly, read from ``sky130.lib.spice``.
     - ``src/kit/models.rs`` ``kit_tt_section_lists_its_includes_in_order``, and ``tests/routes.rs`` ``lib_route_equals_direct_includes``.
   * - P5
     - With both channels fitted by (``dvt``, ``mu``), inv_4 still misses the cell built from ``nfet_01v8_lvt`` and ``pfet_01v8`` by +12.0% (+2.05 ps) on the fall, because the shifted p-channel device carries more current at mid gate voltages and the shifted n-channel device more gate capacitance.
     - high
     - The LVT rung is built from the foundry devices, called by their kit names, and the fitted steps are the proof of the method, not rungs. The LVT-cell check of ``verify fits`` is removed.
     - ``fatgate verify fits`` on both pairs. ``src/flavour/netlist.rs`` ``foundry_rung_swaps_kit_devices`` and ``src/verify/variant.rs`` ``netlists_follow_the_rung``. ``fatgate verify bias`` holds the model of every device at both CI corners.
   * - P6
     - Multiples of the fitted p-channel step shift ``pfet_01v8`` by about 860 mV at LLVT, while the foundry step is about 200 mV in constant-current threshold.
     - high
     - Synthetic rungs are placed on threshold targets spaced by half of the foundry step D = V_S - V_L, each the nearest foundry device shifted by ``dvt`` alone and solved by bisection to 0.1 mV.
     - ``fatgate verify ladder`` in ``.ci/run``, which holds each synthetic rung within 1 mV of its own target and each reported threshold within 1 mV of its own run. ``src/verify/ladder.rs`` ``bound_on_both_sides``, ``worst_rung_in_both_orders`` and ``reported_threshold_is_held_to_the_direct_run``. ``tests/fits.rs`` ``ladder_rungs_meet_their_targets``. In ``fatgate build --sample ci`` at commit 7319f78, the largest shift is -391.1 mV (HHVT, p channel), and every rung lies within 0.09 mV of its target (``reports/ladder.md``).
   * - P7
     - Rungs on one foundry device keep their spacing under bias, but the interval from LVT to SLVT, where the device family changes, shrinks at 10% bias, and the p-channel rungs above SVT all leak about 1.5 pA of drain leakage.
     - medium
     - None to the rule, since an implant does not change with the gate. The ladder report gives every rung's threshold, interval, Ioff and Ion at every bias and at each width the cells use.
     - ``reports/ladder.md``. In ``fatgate build --sample ci`` at commit 7319f78, the LVT to SLVT interval falls from 43.3 to 23.0 mV (n) and from 124.6 to 73.8 mV (p) at 10% bias, the p-channel rungs SVT to HHVT leak 1.511 to 1.515 pA at W = 1 um, and a 10% bias lowers SVT's p-channel leakage to 0.880 pA.
   * - P8
     - A falling ramp that started on the 0.1 ps print grid aborted a transient with "Timestep too small" at the source's branch.
     - not rated
     - Every ramp corner is placed off the print grid: the bench and the characteriser start their ramps at 20.3 ps, and verify moves each ramp start to at least a fifth of a step from the grid.
     - ``src/cell/bench.rs`` ``ramp_corners_fall_off_the_print_grid``, ``src/cell/characterise.rs`` ``ramps_start_off_the_fixed_print_grids``, ``src/verify/decks.rs`` ``ramp_start_moves_off_the_grid`` and ``src/verify/variant.rs`` ``ramp_spans_the_slew_off_the_grid``. The characteriser's table steps follow measured slews, so the end of its ramps is not tested against their grid.
   * - F1
     - A kept circuit keeps every earlier job's stop condition, so a falling job after a rising one on the same circuit stops at its first time point.
     - high
     - Before every run the session clears the stop conditions (``delete all``) and ``status`` must list none, and a failed job discards its circuit.
     - ``tests/kept.rs`` ``rise_then_fall_on_a_kept_circuit_equals_fresh_loads``, ``fall_then_rise_on_a_kept_circuit_equals_fresh_loads``, ``without_the_clear_the_second_edge_stops_at_once``, ``missing_vector_on_a_kept_circuit_leaves_a_fresh_load`` and ``bad_command_on_a_kept_circuit_leaves_a_fresh_load``, and ``src/spice/worker.rs`` unit tests of the status check.
   * - F2
     - The fitted step holds only at its own geometry. At 10% bias the one-step ``pfet_01v8`` against ``pfet_01v8_hvt`` gives Ion -10.4%, Ioff -19.6% and an inv_4 rise 8.1% late, and rungs built as multiples of the step were unevenly spaced in threshold.
     - high
     - No library uses a fitted device. The ladder's rungs are set on threshold targets at the bench geometry, and the shift stays fixed under bias. The fit is judged at the geometry of the specification, and its drift under bias is reported.
     - ``reports/fits.md``, section "The proof's fit under bias", and ``reports/ladder.md``. In ``fatgate build --sample ci`` at commit 7319f78, the p-channel two-parameter fit at 10% bias gives Ion -10.4%, Ioff -19.6%, abs(Vth) +99.4 mV and an inv_4 rise +8.7% (+4.32 ps) against ``pfet_01v8_hvt``. These figures are reported and not judged.
   * - F3
     - With a 1.5 ns slew a light copy's output reaches its last threshold before the input's 50% point, so a stop at the output's crossing alone ends the run before the input crossing that the delay needs.
     - high
     - The stop waits for the end of the input ramp as well as the heaviest copy's last crossing, and the input's crossing times are taken from the ramp's corners.
     - ``tests/stop.rs`` ``negative_delay_at_a_fast_corner_survives_the_stop``, which gives delays of -112.4 to -88.7 ps at the five lightest loads, equal with and without the stop, and ``src/cell/measure.rs`` unit tests of the ramp crossing.
   * - F4
     - The corner budget did not follow from the figures, and at the measured whole-build ratio of 1.98 the CI run would take 51 to 58 minutes.
     - medium
     - The corner budget is 20 core-minutes until eight cells are measured, and ``fatgate build --bench`` reports the whole-build ratio.
     - ``reports/throughput.md`` and ``.ci/run``'s printed time. In ``fatgate build --sample ci --no-cache --jobs 2 --bench`` at commit e01bee7, inv_4 took 37.0 s of worker time a corner and the ratio of wall time times workers to solve time was 1.20. With all eight cells, the same build at commit 56e041c took 446 s of worker time a corner, about 7.4 core-minutes, and a ratio of 1.27, so the budget holds and the row ``project:budget:corner_time`` is removed (R6).
   * - F5
     - With the LVT rung on foundry devices, a reversed ``dvt`` sign where netlists are written leaves the fitted-step proof passing while every synthetic rung moves the wrong way.
     - medium
     - The fault reverses the sign where the device copies apply ``dvt``. The product's fits and ladder are solved through those copies, so their values carry the reversal into ``build/fits.csv`` and ``build/ladder.csv``, and verify's own copy of the devices then misses.
     - The ``[[fault]]`` entries ``reversed_dvt_sign`` (``verify fits: FAIL``) and ``reversed_dvt_sign_ladder`` (``verify ladder: FAIL``) of ``signoff/fatgate.toml``, run by ``signoff run``. ``tests/verify.rs`` ``fits_pass_with_the_solved_steps_and_fail_with_the_mirrored_n_step`` and ``ladder_passes_with_the_solved_shifts_and_fails_with_every_sign_reversed``.
   * - S1
     - A leakage check with a 5 pA floor passes a zero or a doubled value for states that leak a few picoamperes or less, such as nand2_1 with both inputs high and most off states of nand3_2.
     - not rated
     - The leakage bound is 5% or 0.05 pA, whichever is larger.
     - ``fatgate verify leakage`` in ``.ci/run``, with the bound of 5% or 0.05 pA on every written state, ``src/verify/leakage.rs`` ``five_percent_at_a_large_state`` and ``a_twentieth_of_a_picoamp_at_a_femtoamp_state``, ``tests/verify.rs`` ``written_leakage_is_held_to_a_direct_run``, and the ``leakage_complement`` ``[[fault]]`` entry. ``tests/hand.rs`` ``leakage_with_a_and_b_high_matches_two_p_channel_off_currents`` holds nand2_1's state with both inputs high within 10% of two p-channel off-currents. ``tests/hand.rs`` ``nand2_1_with_both_inputs_high_leaks_under_the_old_floor`` shows the case (3.03 pA with both inputs high in that test), and ``leakage_with_a_high_matches_four_p_channel_off_currents`` holds inv_4's leakage with A high within 10% of four times the off-current of one ``pfet_01v8_hvt``, at 1.8 V.
   * - S2
     - A ring's supply current is compared only with itself, so an error of a factor of 2 passes.
     - not rated
     - A row is added that holds one ring's mean supply current within 5% of an ngspice-binary run of an independently built netlist.
     - ``fatgate verify rings`` in ``.ci/run`` holds each CI ring's mean supply current within 5% of an ngspice-binary run of a ring that verify builds by its own rule (``src/verify/rings.rs``). At commit c37024c the product's currents differed from those runs by -0.002% to +0.042%.
   * - S3
     - The one-parameter p-channel fit cannot meet 5%, so ``signoff/pending`` always holds a row and no release can be tagged.
     - not rated
     - Closed by the two-parameter fit of R1. The rows ``project:equivalence:pfet_01v8_hvt`` and ``project:equivalence:lvt_inv_4`` are removed, and ``fatgate pending`` now fails on any row whose check is ``equivalence``, ``fits`` or ``ladder`` or whose key names a fitted pair's device or the word ``fitted``.
     - ``src/pending.rs`` ``fitted_rows_fail`` and ``rows_that_name_cells_or_other_devices_pass``, and ``fatgate pending --sample ci`` in ``.ci/run``.
   * - S4
     - A cell that misses signoff's arcs check after the build has written the library cannot be left out, because ``build/excluded.txt`` is decided before signoff runs and ``signoff/pending`` must hold exactly the rows it names.
     - not rated
     - ``.ci/run`` runs ``signoff run signoff/fatgate.toml --only arcs -v`` on the candidate library that the build wrote, and ``fatgate exclude`` removes each cell that a failed arcs item names, adds its row with signoff's message to ``build/excluded.txt``, and leaves the rest. ``fatgate verify all``, ``fatgate pending`` and the whole ``signoff run`` then judge the final library. A cell that passes again comes back by itself at the next build.
     - ``src/exclude.rs`` ``reads_arcs_misses_only``, ``missing_section_or_garbled_item_fails``, ``removes_one_whole_cell``, ``absent_or_unclosed_cell_fails`` and ``braces_and_names_in_comments_and_strings_do_not_cut_the_cell``, the last because the cell is now found by the Liberty reader, and ``src/pending.rs`` ``exclusions_must_match_both_ways``. The step runs in ``.ci/run``. No cell has missed in it yet, so the removal has run only in the unit tests.
   * - M1
     - A unate arc carried the slew of its slowest-delay side state, and another state of mux2i_1's A0 fall gave an output edge 26% slower at ``tt_svt_b00`` and 30.2% slower at ``tt_hsvt_b10``.
     - high
     - A unate arc with several sensitising side states has a default arc that carries, entry by entry, the slowest delay and the largest slew over its states, beside one conditional arc for each state.
     - ``src/cell/characterise.rs`` ``envelope_takes_delay_and_slew_from_different_states_in_both_orders``, ``envelope_refuses_no_states_unequal_tables_and_nan`` and ``unate_arc_of_two_states_gets_a_default_envelope_and_two_conditional_arcs``. ``reports/histograms.md`` against signoff's direct runs: mux2i_1's worst slew was -30.22% (``tt_hsvt_b10``) and -20.55% (``tt_svt_b00``) in ``.ci/run`` at commit 56e041c, and +1.04% and +1.60% with the libraries of ``fatgate build --sample ci`` at commit 3d89d24 under ``signoff run signoff/fatgate.toml --only lock,liberty,logic,arcs,reference,rebuilt``.
   * - M2
     - The kit's leakage values do not scale with width or show a stack effect, and a2bb2o_1's state A1_N&!A2_N&!B1&!B2 had source currents 8.3 pA out of balance against 1.7 pA of leakage.
     - medium
     - None to the libraries. The leakage report gives a consistency table from the project's own runs, and every leakage operating point fails when its source currents do not balance within 1% of the largest or 0.01 pA.
     - ``src/cell/measure.rs`` unit tests of ``balance``, just inside and outside each limb and with garbled sources, ``tests/balance.rs``, which holds a2bb2o_1 and xor2_1 on the kit's plain netlists to the balance through one worker, and the same rule in ``fatgate verify leakage``. The imbalance came from the KLU solver, and the leakage operating points are now solved with Sparse 1.3 (Leakage in the manual). The consistency table of ``reports/leakage.md``, from ``fatgate build --sample ci --jobs 2`` at commit a068714: the project's runs scale with off width at 2.728 pW per um and the kit's tt values with A high do not, and both inputs low leak less than one low in all three nand2 cells in the project's runs and in one of three in the kit's values.
   * - M3
     - Energy taken from a transient stopped at the heaviest copy's last slew threshold came out -176.6 fJ for inv_4 at 300 fF against +21.7 fJ settled.
     - high
     - Energy comes only from runs in which every copy has settled within 0.1% of its rail, and delay-only runs keep the early stop.
     - ``tests/power.rs``, which holds the heaviest copy of a group to a single copy settled for 20 ns (26.69 against 26.71 fJ for inv_4 at 300 fF and a 100 ps input, where the stopped run gives -168.0 fJ), refuses a rising-output energy taken without the settling, and ``fatgate verify power`` in ``.ci/run``. These figures are from the branch's runs at commit 75435de.
   * - M4
     - OpenSTA's ``report_power`` stops without a clock when given ``-activity``, counts ``-density`` per library time unit, and leaves out the net on the input port.
     - high
     - A clock of the predicted period with activity 2 on every net, the open end loaded like the ring, and one stage checked against a hand sum.
     - ``fatgate rings --sample ci`` in ``.ci/run`` runs ``sta/power.tcl`` on each chain under a propagated clock of the predicted period, with an activity of 2 a period on every driven pin and the tied pins held, and holds the total over VDD within 10% of the ring's mean current. In ``fatgate rings --sample ci --stages 11 --jobs 2 --no-cache`` at commit 9914401 the predictions lay from -1.37% (mux2i_1 at ``tt_hsvt_b10``) to +0.10% (inv_4 at ``tt_svt_b00``), and inv_4's middle stage summed by hand equalled OpenSTA's power of that instance to six digits. OpenSTA 3.1.0 weights every ``internal_power`` group of an output pin alike where the cell holds several, whatever their ``when``, which puts mux2i_1's stage 3.2 to 4.1% above its tied group's own sum (``src/osc/`` tests pin that behaviour). xor2_1's rings fail the bound, because OpenSTA weights pin A's ``B`` and ``!B`` groups equally while the ring holds B high, and ``project:unmet:xor2_1_ring_current`` stands in ``signoff/pending``.
   * - M5
     - Release 0.3 had no CI budget, and the planted faults took 999 s of a 2222 s CI run on 2 cores because each rebuilt the whole sample.
     - high
     - Each fault builds with the narrowest command that writes what its check reads, and CI runs two rings a corner and the oscillator fit on one ring with a short grid.
     - ``signoff/fatgate.toml``: ``p_only_bias`` checks with ``fatgate verify bias --cell sky130_fd_sc_hd__inv_4 --corner tt_hhvt_b10`` and ``leakage_complement`` with ``fatgate verify leakage --cell sky130_fd_sc_hd__inv_4``, and ``src/verify/mod.rs`` ``scope_refuses_unknown_names_and_unscoped_checks``. ``.ci/run`` prints its wall time on every run. On 2 cores, from clean clones with an empty HOME and other runs on the other cores, the faults took 1431 s of 3373 s at commit 4a34a8b and 491 s of 3422 s at commit 48d87ab, where release 0.3's rings, fit and energy runs had been added. The whole run is over the plan's 45 minutes, and ``project:budget:ci_time`` stands in ``signoff/pending``.
   * - M6
     - A timed path through an a2bb2o_1 stage whose side input sat in a faster state came out 11% slow in OpenSTA, because the single arc held the slowest state.
     - high
     - State-dependent arcs, one conditional arc for each sensitising side state beside the default arc of M1, which OpenSTA takes wherever the side inputs are constant.
     - ``tests/sta.rs`` ``tied_side_input_takes_its_conditional_arc_each_way``, ``src/liberty/writer.rs`` ``when_is_written_where_given`` and ``sdf_condition_of_a_conjunction``, and signoff's arcs check at both CI corners, which passed 750 of 750 items with the libraries of ``fatgate build --sample ci`` at commit 3d89d24. signoff compares every conditional arc with the kit's single arc, and the ``tt_svt_b00`` kit median error rose from 7.452% (``.ci/run`` at commit 56e041c) to 8.685% in the same run, under the bound of 10%. The a2bb2o_1 chain, driven at A1_N with its side inputs tied, came within +1.40 to +2.06% of its ring at the 35 corners in ``fatgate rings --sample full --jobs 6`` at commit e04efe4. The CI rings are inv_4 and mux2i_1.
