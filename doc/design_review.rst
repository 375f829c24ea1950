Design review
=============

The plan was reviewed before design work (R1 to R16), and a second review of the plan added S1 to S3. A third round (R17 to R29) came from the sky130 fits in CI and from replaying their cached runs, and a fourth (R30 to R35) from the first ASAP7, IHP and inversion runs. We entered every case that held for the plan. Rows for parts not built yet say so, and their rules stand on ``signoff/pending``. A fifth round (R36 to R45) came from the CI run of a8c16af, a cut-down fa_2 deck timed alone and a refit of the cached FO4 runs. A sixth round (R46 to R66) came from the review that moved CI to a fixed sample of cells and planned the next release. We entered R46 to R56, R58, R59, R61 and R66 with the sample, R57 and R64 with the change of a unate arc's slew, R65 with the fit to the least worst error, R62 with the SS and FF fits, R60 with the hd cells at the SS and FF corners, and R63 with the hdll twins, and those whose parts are not built yet name their rows on ``signoff/pending``. Rows F1 to F5 are faults found in our own code, F6 to F10 came from the first Liberty builds, F11 to F14 from a second reading of the Liberty code, F15 to F17 from the move to one cell copy a transient, F18 to F21 from the first ASAP7 Liberty build, F22 to F24 from the own Liberty checks, F25 and F26 from the first timed paths, F27 and F28 from the first mixed-finger runs, F29 from the first short-circuit runs, F30 from the first SS and FF fits, F31 and F32 from the first SS and FF Liberty builds, F33 from the first hdll build, and F34 to F36 from reports on the leakage tables, the ASAP7 ff fit and the chain's junctions. A part that is not built yet has its rule on ``signoff/pending`` until it is.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - R1
     - The FO4 figure was the worst over the flavours that passed in the same run, so a flavour that the kVT fault broke simply dropped out, and an empty set passed.
     - serious
     - A flavour is held back only by a committed row ``fit:KIT:FLAVOUR``. The bench prints every flavour's ratio and judges the published ones, and an empty set is an error.
     - faults kvt_sign and alpha_against_vdd of ``signoff/sky130_devices.toml`` (caught at 2.29 and 1.53); ``test_worst_leaves_out_an_unpublished_flavour``, ``test_worst_of_nothing_published_fails``
   * - R2
     - Leakage is 1e-4 of dynamic power at the paper's setting, so Equation 8 refused every mixed-finger target.
     - serious
     - Realizability from both width fractions of Equation 7, Equations 8 and 9 in the direction that the denominator's sign sets, with power at the paper's setting and at a leakage-weighted one (125 C, activity 1e-4).
     - ``test_the_window_just_inside_and_past_each_edge`` with both signs of the denominator, ``test_vtl_and_vth_given_in_either_order_swap_the_fractions_and_keep_the_verdict``; the bench ``mixvt`` of ``signoff run signoff/sky130_devices.toml`` at both settings
   * - R3
     - Swapping VTL and VTH in Equation 7 barely moves a midpoint target.
     - serious
     - Targets at VTL + 0.05 V and VTH - 0.05 V beside the midpoint, and the fault judged over all three.
     - fault mixvt_swap of ``signoff/sky130_devices.toml`` fails spec mixvt_match
   * - R4
     - A split finger falls under the smallest nfet_01v8 bin, ``reset`` drops the delvto ``alter``, and a positive delvto lowers the pfet's VT.
     - serious
     - Unit devices, shift on abs(VT) with its sign in one place, ``alter`` after every ``reset``, and every run checks that each shifted device's VT moved.
     - ``test_a_positive_shift_lowers_the_drive_of_both_devices_on_the_committed_sweep``, ``test_a_finger_under_one_unit_fails``, ``test_the_moved_check_just_inside_and_past_its_share_and_the_wrong_way``, ``test_a_run_whose_shift_did_not_take_fails_in_its_measurement``
   * - R5
     - ASAP7 L and SL invert below 0.50 V, so the scan saw no sign change.
     - serious
     - ASAP7 supplies start at 0.45 V in the specification, and the scan runs from VT(-40 C) + 0.1 V of the higher threshold, below the training supplies where VT allows.
     - the inversion reports of the nine ASAP7 pairs (``build/asap7/PROCESS/inversion.csv``, and the sign-off bench logs); ``test_a_scan_without_a_sign_change_gives_no_value``, ``test_a_scan_with_two_sign_changes_is_reported_as_such``
   * - R6
     - On ASAP7 the 2 ps floor dominates one stage, so a kVT fault passed.
     - moderate
     - The chain and the two five-stage sums are judged apart, on every kit. ``build/KIT/PROCESS/fo4/report.csv`` lists the three figures per point. No kVT fault is planted on ASAP7. The kvt_sign patch in a copy fitted on the cached ASAP7 runs gave 5.007, 3.220 and 2.115 on R, L and SL at tt.
     - ``test_an_edge_just_past_the_floor_fails_while_the_other_edge_and_the_chain_pass`` at 39 ps sums, where the floor is the allowance, in both orders and both signs; the bench logs of ``signoff run signoff/asap7_devices.toml``
   * - R7
     - Fit tables had no process, so TT, FF and SS runs overwrote each other.
     - moderate
     - Build paths keyed by kit and process, ``--process`` on ``predict``, and a table of another process refused.
     - ``test_table_of_another_configuration_is_refused``, ``test_table_mixing_two_processes_is_refused``
   * - R8
     - Yosys can't map a general design with an XNOR2-only library.
     - serious
     - Each library maps a small design of its own cells. ABC refuses a file of one cell and can't map without an inverter, a buffer and a NAND2, so each mapping adds three aid cells of area 1000 that the netlist may not use.
     - bench ``own`` of both cell configurations, spec row ``mapping``; ``test_the_parity_tree_maps_onto_the_committed_xnor2_alone``, ``test_a_design_that_needs_an_aid_fails``
   * - R9
     - VT from five points came out 0.17 V high and moved with ripple.
     - moderate
     - 10 mV sweeps, VT from the saturation fit over the upper half, compared with a constant-current VT at one point.
     - ``test_saturation_vt_recovers_a_synthetic_law``, ``test_two_vt_methods_agree_on_the_sky130_sweep``
   * - R10
     - The full Liberty build exceeds the CI budget.
     - serious
     - Committed Liberty with a rebuilt sample.
     - not built yet (``sky130hd_cells``, ``asap7_cells``)
   * - R11
     - A 5 % energy bound on clkbuf_8 can't see a 13 % internal error.
     - moderate
     - Load energy in the same run and reltol 1e-4 are built. The independent method at a small load is not built yet.
     - ``test_nor3_arc_agrees_with_an_independent_run`` at one point; the rest on ``signoff/pending`` (``liberty:sky130hd:own:energy``)
   * - R12
     - A one-cell rebuild compared with a five-cell library fails on every landing.
     - serious
     - One library a cell and corner.
     - not built yet
   * - R13
     - The device benches were over budget, and each bisection step reloaded the models.
     - serious
     - Many points a process, two-node probes timed on one thread.
     - measured on this machine (doc/method.md, Run times); CI time in each closing note
   * - R14
     - A path-keyed cache missed in every fault copy and missed no changed option.
     - serious
     - Key on the deck with every include expanded by content, saved taps only, ``build/cache`` in each fault's ``needs``.
     - ``test_changed_include_content_misses_the_cache``, ``test_changed_option_line_misses_the_cache``, ``test_moved_run_folder_hits_the_cache``, ``test_failed_run_is_never_stored``; both fault runs print ``cache_misses = 0``
   * - R15
     - An inversion scan from VT(125 C) + 50 mV left the cold chain below threshold.
     - serious
     - Scan from VT(-40 C) + 0.1 V, windows from the fit's predicted delay with two doublings at most, and the fitted law solved only above the same floor.
     - ``test_scan_floor_takes_the_higher_threshold_at_the_cold_end``, ``test_a_late_edge_doubles_the_window_twice_then_fails``, ``test_direct_doubles_a_late_window_twice_then_fails``
   * - R16
     - nfet_01v8 is binned by width, so split fingers are not the target with a shifted VT.
     - serious
     - Parallel 0.5 um unit devices, 20 in an n device and 30 in a p device, the fractions rounded to whole units with the rounding reported, and VT and alpha from the unit device's sweep.
     - ``build/sky130/tt/mixvt/report.csv`` of the bench ``mixvt``; ``test_the_rounding_keeps_the_pair_of_least_worse_error_and_leaves_a_zero_finger_out``
   * - R17
     - At -40 C the pfet_01v8_hvt has a constant-current VT of 1.03 V, above the fixed window's lower edge (0.975 V), so hvt could not be fitted.
     - serious
     - The window starts at the larger of half the top supply and the constant-current VT plus 0.2 V, per device and temperature. The hvt p device at -40 C is fitted from 1.231 V, where its VT reads 1.086 V.
     - ``test_window_starts_above_the_constant_current_vt_where_that_is_higher`` (just under and just over the crossing), ``test_thresholds_fit_a_high_threshold_device_above_its_threshold``; the hvt fit in the sign-off run
   * - R18
     - With R17 fixed, the step-input law missed on hvt, whose n stages are driven by the slow hvt p stage.
     - serious
     - The Sakurai and Newton input-slope term, with tpHL and tpLH solved together. hvt's worst held-out ratio is 0.624.
     - ``test_predict_matches_the_coupled_law_by_hand``, ``test_coupled_delays_are_refused_where_the_slope_product_reaches_one``; the hvt ratio in the sign-off run
   * - R19
     - A beta fitted to the delays absorbed the alpha-against-VDD fault on svt and lvt.
     - serious
     - beta is measured from the chains' 30 to 70 % times at the training points, one value per kit and process, and never fitted.
     - ``test_beta_of_linear_ramps_is_the_same_for_rising_and_falling_inputs``, ``test_beta_halves_when_the_driving_delay_doubles``; both fit faults, with catch ratios per flavour in the method notes
   * - R20
     - On the step law lvt alone caught neither planted fault (0.96 and 0.45).
     - moderate
     - With R18 and R19 both faults are caught on every flavour, the lowest at 1.320.
     - catch ratios per flavour in the method notes, from the faults check of the sign-off run
   * - R21
     - Under ``taskset -c 0,1`` on an 8-core host ``os.cpu_count()`` gave 8, so eight ngspice processes shared two cores.
     - minor
     - The pool counts ``os.sched_getaffinity``.
     - ``test_workers.py`` with a mocked affinity of two cores on a host of eight
   * - R26
     - A container's CPU quota narrows neither count, so a 64-core host with a 4-CPU quota would start 64 workers.
     - serious
     - The pool takes the least of the affinity count and the cgroup quota (``cpu.max``, or ``cpu.cfs_quota_us`` under cgroup v1) of the process's cgroup and its parents. ``CELLVTSCALE_JOBS`` overrides, and each study prints the count.
     - ``test_workers.py``: ``cpu.max`` of "200000 100000", "max 100000" and garbled (which fails), a parent tighter than its child in both orders
   * - R28
     - The beta rule was chosen on sky130's held-out figures, and its own value had not been run.
     - moderate
     - beta is the mean over the base flavours named in the kit entry. It came out at 1.586 in the sign-off run. sky130 is stated as seen in the method notes, and a leave-one-temperature-out training error is reported that chooses nothing. ASAP7 and IHP ran the rule unchanged (R31).
     - ``test_measured_beta_weighs_each_flavour_and_input_sense_the_same``, ``test_leave_one_out_finds_a_bend_at_the_temperature_left_out``; the bench log of the sign-off run
   * - R22
     - fa_2 switches SUM and COUT in one event, and writing the whole event's energy on both arcs counted it twice.
     - serious
     - The event's internal energy, with both loads' shares out, is written once over SUM and COUT (split as R27 says).
     - ``test_a_two_output_event_shares_its_energy``; OpenSTA's power for the event is not built yet (``liberty:sky130hd:own:energy``)
   * - R23
     - The off-grid gate judged the interval midpoints that refinement had just driven under a quarter of the allowance.
     - serious
     - Midpoints serve refinement only, and the gate is judged at 30 % and 70 % of every interval in both axes.
     - not built yet (``review:unseen_grid_points``)
   * - R24
     - CI rebuilt two of 16 libraries and signed off all 16, so a writer fault in a two-output cell stayed green.
     - serious
     - CI builds all 16 cell libraries and signs off the files it built. Supersedes R10 and R12. The ten hd libraries are built, the six asap7 ones are not yet.
     - the CI run of ``make liberty`` and ``signoff run signoff/sky130hd_cells.toml``; ``review:ci_builds_every_library`` for asap7
   * - R25
     - The Liberty budget recounted from the plan's unit costs is 136 to 149 core-minutes, 74 minutes on 2 cores.
     - serious
     - The Liberty part times one arc state on one thread and corrects the budget, and off-grid rows share the build's ngspice process. The timing and the measured build are in the Liberty notes. The off-grid rows are not built yet.
     - CI prints its core count; ``review:liberty_budget`` for the off-grid rows
   * - R27
     - With the event's energy on SUM alone every COUT internal power table was zero, and signoff judges each pin's energy against its own run.
     - serious
     - A two-output event's energy is split evenly over SUM and COUT, and SUM-only states keep theirs whole.
     - ``test_a_two_output_event_shares_its_energy``, ``test_a_sum_only_event_keeps_its_whole_energy``; the sign-off run of ``signoff/sky130hd_cells.toml``
   * - R29
     - The cell configurations judged the committed Liberty, now only samples, so a built but uncommitted cell was never read.
     - moderate
     - Each corner's ``lib`` globs the files just built under ``build/lib/CORNER/``, and ``lib/`` holds the samples for [[rebuilt]]. Built for sky130hd.
     - the sign-off run of ``signoff/sky130hd_cells.toml``; ``review:lib_from_the_build`` for asap7
   * - R30
     - On ASAP7 the saturation-extrapolated VT of nmos_rvt is 0.416 V at -40 C, so the lowest supply (0.45 V) sat 34 mV above it while the chain still switched in 28 ps. With that VT the delay alpha ran to its lower bound, and in the first ``cellvtscale fo4 --kit asap7`` runs every flavour missed at tt (R 4.81, L 2.31, SL 1.80), ff and ss, so no ASAP7 bench could pass.
     - serious
     - VT is taken by linear extrapolation at the peak transconductance of the 50 mV sweep, and lowered to the drain bias VDD at which a stage starts to switch, by the fall of the constant-current VT from the 50 mV sweep to the sweeps at the training supplies. Both come from the sweep alone. The saturation fit stays as a comparison and a check on the sweep. sky130 moved from 0.326, 0.775 and 0.624 to 0.410, 0.623 and 0.760, and IHP lv from 0.402 to 0.193.
     - ``test_linear_extrapolation_vt_by_hand``, ``test_lowering_is_recovered_inside_its_range_and_refused_past_it``, the second-method tests on the committed sky130 and ASAP7 sweeps; the bench logs of the three device configurations
   * - R31
     - With R30, ASAP7 lands within a few percent of the allowance everywhere. tt R (1.003), tt L (1.0003) and ff L (1.036) miss, on the tpLH sum at 0.45 V and 105 C or at 0.80 V and -20 C. Near threshold the law's shape in VDD bends the wrong way with temperature. beta, the measured ramp ratio, spans 0.50 to 2.08 on R against 0.85 to 1.97 on sky130 svt.
     - serious
     - The three stood on the pending list until the fit to the least worst error of R36 published them. Probes on the cached runs had found no cure in the law that keeps the planted faults: an alpha linear in temperature passed every ASAP7 flavour (0.36 to 0.66) but let the kVT fault through on sky130 svt (0.51) and lvt (0.77); beta per point from the training chains, or linear in VT/VDD, was worse on R; smoothing the overdrive into weak inversion with the measured slope factor changed nothing.
     - as R36
   * - R32
     - The first ASAP7 chain decks stopped with "Transient op failed, timestep too small". The operating point of a point started from the switched chain of the point before, and at ff and -40 C even the first point of a deck failed.
     - serious
     - Every point sets its supply with ``alterparam`` and resets, and ``.nodeset`` gives every node its logic level before the ramp at that supply. No deck has failed since. A failed analysis voids the run through its log line, since ``meas`` would otherwise read the plot of the point before.
     - ``test_every_point_starts_from_the_logic_state_at_its_own_supply``, ``test_log_errors_keep_every_other_error``
   * - R33
     - With the alpha_against_vdd patch in a copy fitted on the cached ASAP7 runs, SL gave 0.656, 0.649 and 0.707 at tt, ff and ss. SL's VT (0.15 V) is small next to the supplies, so VDD and VDD - VT give nearly the same law. At tt SL is the only published flavour, so that fault would pass the ASAP7 bench there. R and L catch it (1.164 to 3.104).
     - moderate
     - Both fit faults are planted in the ASAP7 configurations now that R publishes at every process (R65). SL still lets the alpha fault through, 0.678, 0.647 and 0.695 under the adopted fit.
     - the faults check of ``signoff/asap7_devices.toml`` and ``signoff/asap7_corners.toml`` in the ``make full`` run of a4f811e
   * - R34
     - The first inversion runs stopped on ASAP7 R at tt and ff with "Transient op failed", each at one supply that the bisection happened to reach (0.518125 V at -40 C at tt). Supplies a few microvolts away converged, and so did the same supply with every other setting.
     - serious
     - ``.option noopiter gmin=1e-15`` in the chain netlist. It moved no time of an ASAP7 R scan deck by more than 6.1e-7. noopiter alone or gmin at 1e-15 alone each left one of the two failing decks failing, and ``rshunt=1e12`` converged both but slowed one scan point past five minutes.
     - the bench logs of the three device configurations. No unit test, since the failure needs ngspice and the kit's models
   * - R35
     - ngspice carries a control variable as a string of six significant digits, so the bisection's middles drift from exact halves (1.707980 V against 1.707975 V). A replay that demanded exact halves refused the first sky130 run.
     - moderate
     - The replay checks each step against the middle of its bracket to 1e-5 of the supply and moves the bracket to the supply that the deck ran. The chain delays are rounded the same way, and on ASAP7 R at tt cold and hot differed by 0.24 fs at a step, so the deck prints its own decision at each step, and the replay follows it and checks it against the measured difference wherever that lies beyond the rounding.
     - ``test_replay_refuses_a_step_off_the_middle_of_its_bracket`` just inside and just past 1e-5, ``test_replay_follows_the_decks_decision_inside_the_rounding`` both ways, ``test_replay_refuses_a_decision_against_a_clear_difference``
   * - R36
     - ASAP7 tt R (1.003), tt L (1.0003) and ff L (1.036) miss their held-out points with one alpha for all temperatures. A fitted temperature slope of alpha passes every pair but lets the flipped kVT through on every sky130 flavour, and the saturation fit's alpha(T) fails ASAP7 R and sky130 hvt.
     - moderate
     - The delay fit now minimizes the 16-norm of the relative training errors, the first of the candidates by the error with one training temperature left out (R54), and all 13 pairs pass their held-out points, ASAP7 ff L at 0.996, which misses between the supplies and is held back (F35). A temperature law of alpha measured from the sweeps ranked below the law as built and stays unbuilt.
     - the candidates' replay and the held-out table of the method notes; the bench logs of ``signoff/asap7_devices.toml`` and ``signoff/asap7_corners.toml`` in the clean-clone ``make full`` run of a4f811e
   * - R37
     - The Liberty build of a8c16af took 2094 s of a 2110 s CI run on 8 cores and about 190 core-minutes, with 9 of 16 libraries. With 21 copies in one transient each copy and edge of fa_2 cost 0.31 to 0.32 s, against 0.08 to 0.13 s with one copy a transient.
     - serious
     - One cell copy a transient, with the side inputs and loads set by ``alter``, and up to 1400 transients a process after one model load.
     - ``test_one_copy_a_transient_keeps_the_shared_transients_figures`` (a listed miss on slews, ``review:slew_truncation_error``); the per-cell costs of the CI build in ``doc/liberty.md``
   * - R38
     - The Liberty build and the device sign-off each sized their pool to all 8 cores, so 26 ngspice processes shared them and every timing counted the wait.
     - moderate
     - One slot pool of ``flock`` lock files under ``build/slots/`` for every ngspice run of every cellvtscale process on the tree. The run pool records each process's CPU time, not its wall time.
     - ``test_second_process_waits_for_the_first_to_release``, ``test_slot_of_a_killed_holder_goes_to_a_waiter`` and ``test_unusable_slot_folder_fails_clearly`` in ``tests/test_workers.py``; the load average printed by CI
   * - R39
     - The committed CSV samples kept the column ``dibl`` after the code renamed it, and nothing compared them with the tables that the bench writes.
     - moderate
     - The samples were written again by ``make samples``. Each device configuration holds every sample to its fresh table with ``[[rebuilt]]``. signoff 1.6c runs that check beside the benches, before the tables exist, so the fo4 bench compares the samples itself and the spec row ``samples_rebuilt`` judges it.
     - ``tests/test_samples.py``; the spec row ``samples_rebuilt`` of each device configuration; ``*_devices:rebuilt:run`` on ``signoff/pending``
   * - R40
     - At the grids that refinement reaches and the cells' real event counts, two off-grid points a grid cell bring the plan to about 420 core-minutes.
     - serious
     - One off-grid point a grid cell, alternating like a checkerboard. Refinement is bounded by five passes and sixteen new points an axis.
     - not built yet (``liberty:sky130hd:own:offgrid_30_70``); the CI wall time and per-item core-minutes in each closing note
   * - R41
     - The off-grid points are fixed only once the last refinement pass has been read, so they can't share the build's processes, and a process of 42 transients pays its model load at the old cost.
     - moderate
     - The off-grid runs will be their own wave. Every process holds up to 1400 transients, and the report gives each cell's load share, which passes too small to fill a process raise.
     - the per-cell load shares in ``doc/liberty.md``; the off-grid check is not built yet
   * - R42
     - fa_2 at tt_025C_1v50 was left out, and the five-cell path, its SDF and the OpenSTA power check all need it.
     - moderate
     - fa_2 at tt_025C_1v50 is built again (F15). The path, mapping and power checks name their cells, and a named cell left out makes them fail.
     - the liberty check of ``signoff run signoff/sky130hd_cells.toml``; ``test_a_named_cell_left_out_fails_the_mapping_and_the_path``, ``test_openstas_power_check_fails_where_fa_2_is_left_out``
   * - R43
     - The reviewer read that publication rows are keyed without the process.
     - none
     - The rows are ``fit:asap7:R:tt``, and every unlisted pair is judged.
     - the asap7_devices bench log, which judges R at ff and ss
   * - R44
     - fa_2's SUM rise came out 3 to 4 % slower than the table with COUT at 1 fF, because the build loads both outputs with the same index.
     - moderate
     - The convention is stated in the library notes, and the timed path will load COUT as the path does.
     - not built yet (``liberty:sky130hd:own:timed_path``)
   * - R45
     - fa_2 at tt_025C_1v50 was refused with the centre of fall_transition from CIN to COUT at 1.08 of the quarter, and the build's 0.6 ns step limit made its slews 2 to 3.5 ps long.
     - moderate
     - Each transient gives its largest step from its own predicted edge. The step moved that slew by 2 ps, smoothly, and was not the cause of the miss (F15).
     - ``test_the_edge_step_limit_against_a_step_ten_times_finer`` (a listed miss on slews, ``review:slew_truncation_error``)
   * - R46
     - ABC refuses a library of fewer than three function classes, so the one- and two-cell sample libraries can't be mapped at all, and ABC can't place fa_2's two outputs or a buffer.
     - serious
     - Every ABC mapping adds the three aid cells, which the netlist may not use. Yosys's ``extract_fa`` and a techmap put a ripple adder onto fa_2, and ``insbuf`` puts a fan-out onto clkbuf_8.
     - ``test_the_parity_tree_maps_onto_the_committed_xnor2_alone``, ``test_the_ripple_adder_maps_onto_four_full_adders_by_the_techmap``, ``test_the_fanout_maps_onto_the_committed_buffer_by_insbuf``; the mapping rows of the three sample configurations in CI
   * - R47
     - The ASAP7 device bench at tt gets about half a core when it shares two cores with the Liberty sample and the other sign-offs, so a limit set on eight cores cuts it off.
     - serious
     - Each bench's ``minutes`` is twice its longest time in the 2-core CI runs. Between two such runs of the same code one bench's time moved from 1155 to 2104 s, so one run alone is too few.
     - the 2-core CI runs of 4ef39be and b05e544, whose bench times set the limits; their budget items in the README
   * - R48
     - CI fits only tt and characterises only at 25 C, so a deck that always loads the tt model section passes CI while every other process is simulated wrong.
     - serious
     - A unit test per kit runs one point of the sweep deck at tt and at another process, checks the model line that ran and that the current moves the way the corner names. clkbuf_8 at ss_100C_1v60 was to join CI's sample, but it misses the kit median there (F31), so a unit test renders a cell deck at ss, ff and tt and checks its model section, temperature and supply in its place.
     - ``test_one_sweep_point_loads_each_process_and_drives_its_way`` for each kit, ``test_a_process_the_kit_lacks_is_refused``, ``test_a_cell_deck_loads_its_corners_process_temperature_and_supply``; ``release:sky130hd_sample_slow`` on ``signoff/pending``
   * - R49
     - Sample and full configurations that glob one corner's folder read each other's extra cells, and hd and hdll would share the tt folders.
     - moderate
     - Libraries are written under ``build/lib/LIBRARY/CORNER/``, each configuration's ``lib`` names its own cells' files, and a cell and corner that several configurations hold is built once.
     - ``test_a_cell_that_two_configurations_hold_is_built_once_for_both``, ``test_the_sample_configurations_hold_the_fixed_sample``, ``test_a_cell_left_out_of_one_configuration_stays_in_another``; ``make full`` with every configuration
   * - R50
     - A fit row without its process, ``fit:sky130:hvt``, would hold a flavour back at every process once ss and ff are fitted.
     - moderate
     - Every fit row is ``fit:KIT:FLAVOUR:PROCESS``, and a row of another form is refused when the list is read.
     - ``test_a_fit_row_without_one_process_fails``, ``test_a_row_at_one_process_leaves_the_flavour_published_at_another``
   * - R51
     - An hv-only configuration can't measure beta, and a miss of its only flavour leaves nothing published.
     - moderate
     - The hv configurations fit the base flavours at tt as well, from whose training chains beta comes, and judge every flavour they fit.
     - ``sky130_hv_devices`` and ``sg13g2_hv_devices`` in the clean-clone ``make full`` run of d70183b; ``test_the_hv_flavour_is_no_base_flavour_and_carries_its_own_figures``
   * - R52
     - hdll has no full adder, so a path that names fa_2 could never run there.
     - moderate
     - hdll's path is clkbuf_8, a221oi_1, nor3_4 and mux2i_1, with no two-output power check.
     - ``test_every_named_path_is_open_and_holds_only_its_configurations_cells``; ``sky130hdll_cells`` in the clean-clone ``make full`` run of c2073b6
   * - R53
     - The full build takes most of a day on two cores, too long to run after every change.
     - moderate
     - ``make full CONFIGURATIONS=...`` runs the named configurations alone, with their verdicts and budget items, and a closing note names what was not run.
     - the ``make full`` runs named in the README's budget section
   * - R54
     - Adopting an ASAP7 temperature law because all nine pairs pass would select on the held-out points.
     - moderate
     - The candidates were ranked by the training error with one temperature left out, and the held-out points gave only the verdict. The method notes say that the three misses were known when the candidates were listed.
     - the candidates' table of the method notes, replayed on the cache of 1e40c49
   * - R55
     - No tt corner of hd ships below 1.80 V, so a target can't lie between two shipped corners of the same process and temperature.
     - minor
     - The plan brackets each target by supply among the shipped hd corners and says which pair. No check enforces the bracketing.
     - none needed
   * - R56
     - A reader took an uncopied lock to go unseen in CI.
     - none
     - None needed: ``signoff run`` compares the project's copies with the lock beside the clone, and its lock check fails.
     - the lock check of every configuration that CI runs
   * - R57
     - A unate arc's transition table took the longest slew of any side state while its delay table took the largest delay, so the two could come from different states. mux2i_1's A1 falling with S high at tt_025C_1v80, 0.165 ns and 0.77 fF, has 0.147 ns and 0.087 ns with A0 high and 0.117 ns and 0.123 ns with A0 low, and the library wrote 0.147 ns and 0.123 ns. A draw of 896 unseen points against an independent deck put 43 slews past the allowance, up to 8.4 of it on mux2i_1, while signoff's sampled points and the own off-grid check, which shared the writer's definition, passed.
     - serious
     - Delay and slew come from the event of the largest delay at each point, in the tables, in refinement and in the own off-grid check. Refinement judges a slew table only in grid cells whose four corners share their slowest event and reports the largest jump across the others. The full grid runs only the events of the largest delay at a probe point, and the build reports each side state whose slew passes the written one by more than the allowance at the probe points.
     - ``test_delay_and_slew_come_from_the_event_of_the_largest_delay``, ``test_the_off_grid_slew_is_that_of_the_state_with_the_larger_delay``, ``test_slowest_events_leave_out_an_event_whose_slew_alone_is_longest``, ``test_refinement_skips_and_reports_a_slew_table_where_delays_cross``, each in both orders; the own off-grid check of the clean-clone ``make full`` run
   * - R58
     - Five tests held an ngspice or OpenSTA run to 60 or 120 s, and under ``taskset -c 0,1`` with the build and the sign-offs on the same cores one was killed and CI failed.
     - serious
     - No test or check holds a simulation to a wall-clock limit. The tool runner of the own checks has one hang guard of an hour, whose expiry fails naming the command.
     - ``test_a_tool_that_hangs_fails_naming_its_command``; the 2-core CI run
   * - R59
     - A buffer tree through ``synth -noabc`` and ``abc -liberty`` came out with no cell at all, so a clkbuf_8 sample would pass with nothing mapped.
     - serious
     - The fan-out maps through ``insbuf`` onto the written buffer, and a mapping fails when its netlist leaves out any cell that it names. The bench prints the written cells used beside the others.
     - ``test_a_buffer_netlist_mapped_by_abc_alone_holds_no_cell_and_fails``, ``test_a_named_cell_that_the_netlist_does_not_use_fails``, ``test_every_cell_configuration_maps_every_cell_it_holds``
   * - R60
     - ss_100C_1v50 lies 0.10 V from both ss_100C_1v40 and ss_100C_1v60, whose headers differ (``default_max_transition`` 10 against 1.5) and whose grids differ, so a choice by the nearest supply would leave the header to rounding.
     - moderate
     - A corner takes its header and starting grid from the shipped Liberty of the same process and temperature at the nearest supply at or above its own, and a corner with none fails.
     - ``test_a_corner_takes_the_header_of_the_nearest_supply_at_or_above`` just above and at each shipped supply, ``test_the_tie_between_ss_100C_1v40_and_1v60_takes_the_upper_header``, ``test_the_choice_is_the_same_whichever_order_the_kit_lists_its_corners``, ``test_a_corner_with_no_shipped_supply_at_or_above_fails``
   * - R61
     - The fo4 bench fitted every flavour of a kit entry and CI signed off every device configuration by a glob, so an hv flavour or configuration added later would join CI and break its budget.
     - serious
     - Device benches name their flavours, a device command without ``--flavour`` takes the base flavours, and ``.ci/run`` names its six configurations in a fixed list.
     - ``test_each_device_configuration_names_its_flavours``, ``test_the_device_flavours_default_to_the_base_flavours``, ``test_ci_names_its_configurations_in_a_fixed_list``; the 2-core CI run of d70183b, which validated the hv configurations and ran none of them
   * - R62
     - A bench sees one process, so no sign-off bench can rank the SS, TT and FF corners together.
     - moderate
     - ``cellvtscale corners --kit KIT`` reads the fitted tables of every process under ``build/KIT/``, leaves out the pairs that the pending list holds back, and names per flavour and supply the slowest and fastest process and temperature by ``rank_corners``, outside sign-off.
     - ``test_ss_cold_and_ss_hot_trade_places_across_the_ss_inversion_supply`` on the committed sky130 svt samples, ``test_the_ranking_is_the_same_whichever_process_comes_first``, ``test_ranking_keeps_the_slowest_and_fastest_corner_in_either_order``
   * - R63
     - After the hdll twins land, the hdll kit entry, its gzipped header and its extraction would run only in ``make full``.
     - moderate
     - The hdll clkbuf_8 at tt_025C_1v80 is in CI's fixed sample.
     - ``sky130hdll_sample`` in CI; ``test_ci_names_its_configurations_in_a_fixed_list``
   * - R64
     - Where two side states' delays cross and their slews differ by more than the allowance, R57's rule would leave the cell out, and mux2i_1 is on the CI sample's path.
     - serious
     - Such an arc is written per side state with ``when`` and ``sdf_cond``, as a non-unate pin is, each state on the whole grid. The split happens during refinement once the jump is seen, and the report gives each split arc, its jump and the transients its states added.
     - ``test_an_arc_whose_slew_jumps_past_the_allowance_is_written_per_side_state`` just inside and just past the allowance; the own off-grid check and signoff's arcs check of the clean-clone ``make full`` run
   * - R65
     - With one alpha for all temperatures ASAP7 tt published only SL, which doesn't catch the alpha fault, so a fault entry in ``asap7_devices`` would have failed the faults check.
     - moderate
     - Both fit faults are entered in ``asap7_devices`` and ``asap7_corners`` now that R and L publish at every process and R catches the alpha fault at each. SL still lets it through under the adopted fit.
     - the faults check of both ASAP7 configurations in the clean-clone ``make full`` run of a4f811e
   * - R66
     - The first 2-core run could be cut off by limits set on eight cores before anything was measured.
     - serious
     - Every bench limit was 180 minutes for the first 2-core run, and each was then set from the 2-core runs with a margin of two. The configurations that only ``make full`` runs keep 180 minutes until it is timed on two cores.
     - the 2-core CI runs of 4ef39be and b05e544; the ``minutes`` of each configuration
   * - S1
     - fa_2 switches SUM and COUT in one event, so writing the whole event's energy on both arcs counts it twice, and a second method of the whole event agrees with each.
     - serious
     - Superseded by R22 and R27: the event's energy is split evenly over SUM and COUT, and OpenSTA's power for that event is compared with the supply energy.
     - as R22 and R27
   * - S2
     - CI rebuilds two of 16 libraries, so a writer broken for two-output cells stays green.
     - serious
     - CI builds every library that it signs off. The hd libraries are built, the asap7 ones are not yet.
     - as R24
   * - S3
     - The off-grid gate judges the midpoints that refinement already drove under a quarter of the allowance.
     - serious
     - The rule stands on the pending list: midpoints for refinement only, the gate at 30 % and 70 % of every interval.
     - not built yet (``review:unseen_grid_points``)
   * - F1
     - The saturation window (0.975 to 1.95 V) holds the threshold of the sky130 hvt p device at -40 C. The fit stopped at its bound and reported 0.965 V as VT.
     - serious
     - A VT or alpha at its bound is refused. The window now starts above each device's threshold (R17), and hvt is fitted and published.
     - ``test_saturation_vt_does_not_report_a_threshold_pinned_at_its_bound``; the bench log of ``signoff run signoff/sky130_devices.toml``
   * - F2
     - A pending row split by a tab gave the flavour ``hvt<tab>...``, so hvt was published.
     - serious
     - Rows split on any white space.
     - ``test_row_split_by_a_tab_holds_its_flavour_back``
   * - F3
     - The include digest was kept for the life of a process by time stamp and size, so a changed model of the same size could hit a stale entry.
     - moderate
     - Every key reads its includes again.
     - ``test_changed_include_content_misses_the_cache``
   * - F4
     - The coupled fit stopped at different points from different starts, because K in seconds (1e-11) sat beside alpha (about 1). In the first ``cellvtscale run`` of the coupled law, lvt reported alpha_n 1.61 with 2.8 % training rms and missed the held-out gate at 1.023.
     - serious
     - Each K is fitted as a factor on a scale of its edge's delays. Every start from 0.8 to 2.5 then ends at the same minimum, and lvt passes at 0.775.
     - ``test_fit_delays_reaches_the_training_minimum_on_the_sky130_lvt_chains`` on the committed lvt training sums
   * - F5
     - signoff starts a configuration's fo4 and inversion benches together. Both fit the same flavours, so on 8 cores the inversion bench ran every sweep and training chain a second time (12 cache misses a corner where 6 were its own), about 11 core-minutes on ASAP7.
     - moderate
     - The run cache takes claims. The first process to need a deck claims its key and runs it, others wait for its entry, and a waiter whose holder has died, or who has polled 1800 times, runs the deck itself.
     - ``test_a_waiter_takes_the_entry_that_the_holder_stores``, ``test_a_waiter_runs_the_deck_when_the_holder_is_gone``, ``test_a_waiter_gives_up_after_its_count_of_polls`` just inside and past the count; the cache misses in the inversion bench logs of the CI run
   * - F6
     - ngspice's default charge tolerance, 1e-14 C, is ten times the charge of an output node at the smallest load, so the step control never watched those nodes. Output slews of a221oi_1 at 0.5 fF moved by up to 3 % with the other copies in the run, refinement chased the scatter to 22 slews, and a cell still missed.
     - serious
     - ``chgtol=1e-16`` in the Liberty deck. One a221oi_1 chunk ran 1.7 times longer, and its slews came within 0.1 % of a run at 1e-17 with an eight times finer step.
     - ``test_nor3_arc_agrees_with_an_independent_run`` at the smallest load, which fails by 1.6 % with the default tolerance
   * - F7
     - With the trapezoidal rule the supply current rang in the quiet part of each window, a few microamps where the settled cell leaks picoamps, and clkbuf_8's internal energy at 0.01 ns swung between -0.06 and 0.14 pJ from one load to the next.
     - serious
     - Gear integration in the Liberty deck.
     - ``test_nor3_arc_agrees_with_an_independent_run`` (energy within 3 % of a 1 ps step run); the energy items of ``signoff run signoff/sky130hd_cells.toml``
   * - F8
     - The static current was read right at the next edge, where the last step's interpolation reached into the ramp.
     - moderate
     - It is read a tenth of the settle time before the edge, and since F10 each edge has a run of its own.
     - ``test_read_one_point`` (the static term of the energy)
   * - F9
     - All 84 copies of fa_2's events in one transient took over 19 minutes for 13 rows, since every copy's edges set the steps for all of them.
     - moderate
     - A pass's events are split over ngspice processes of at most 24 copies, which run in parallel.
     - the Liberty build's run times in each closing note
   * - F10
     - Both edges of a row ran in one transient, so the second started from the charge that the first had left on stacked nodes. nor3_4's rise from A came out 3.4 % faster than the sign-off's run at the same point, and fa_2's fall from CIN to SUM with A and B high 4.1 %.
     - serious
     - One transient an edge, each from its operating point, at ngspice's default gmin. At gmin 1e-15 the operating point of the stack moved nor3_4's rise by 1.2 %, so only the leakage runs take a lower gmin.
     - ``test_nor3_arc_agrees_with_an_independent_run``, whose reference runs each edge from its own operating point; the between-point arcs items of ``signoff run signoff/sky130hd_cells.toml``
   * - F11
     - The static current subtracted from each event's energy was read late in the run, where the supply still carried a slow tail, up to hundreds of times the state's static current. It took up to 10 % out of nor3_4's small energies and left negative fall_power entries.
     - serious
     - The static current is the mean of the two states' currents, each read before a ramp.
     - ``test_read_one_point`` (the static term); ``test_nor3_arc_agrees_with_an_independent_run``
   * - F12
     - fa_2's COUT internal power came from the slowest of its two side states, so a power tool adding COUT's half to SUM's half of the other state misstated the event by up to 5 %.
     - serious
     - Where every side state of a unate arc ran the full grid, its internal_power is written once per side state with ``when``.
     - ``test_fa2_cout_power_is_written_per_side_state``
   * - F13
     - The corner's report kept the row of a cell that had failed or was left out.
     - moderate
     - Every cell the build tried or left out loses its old row.
     - the report of each CI build
   * - F14
     - An error of a type the build did not expect escaped the pool and threw away the libraries of cells that had finished.
     - moderate
     - Every error of one cell is kept, the others are written, and the build fails at the end naming each error and its type.
     - the Liberty build's log in CI
   * - F15
     - A unate arc's transition table took the slew of the event with the largest delay. CIN switches fa_2's COUT in two side states whose delays cross near 0.188 pF at 1.5 V while their slews differ by 14.5 ps, so the table jumped along that line and no grid could bring the centre beside it within the quarter.
     - serious
     - Each table took its own slowest event, the longest transition for a transition table, and fa_2 at tt_025C_1v50 then passed in three passes. Superseded by R57 and R64: both tables take the event of the largest delay, and refinement leaves out of its judgement the grid cells that straddle such a line.
     - as R57 and R64
   * - F16
     - The input capacitance came from a run whose step limit was a fiftieth of the whole run, so the short current spike of the fastest ramp was integrated coarsely. clkbuf_8's fall capacitance at tt_025C_1v50 read 4.018 fF against 4.064 fF at a 5 ps step.
     - minor
     - The step limit from the edge resolves the spike. The value agrees with runs of 1 ns and 16 ns past the ramp at a 5 ps step.
     - the committed clkbuf_8 samples, written again
   * - F17
     - ngspice's netlist loading time is wall-clock. Under a load of 12 busy processes on 8 cores it read 22.6 s for a process of 11.9 s of CPU in all, so a load share from it was meaningless on a busy machine.
     - minor
     - The build times one process per corner that only loads the models and a cell, by its CPU time.
     - the ``model_load_s`` and ``load_share`` columns of each corner's report
   * - F18
     - The decks measured slews at 20 % and 80 % and made each ramp the slew over 0.6, the sky130 thresholds, while ASAP7's header gives 10 % and 90 %. The characteriser took the sky130 kit and 0.6 by default, so a library that passed neither would have run with both in silence.
     - serious
     - The slew thresholds come from the shipped header of the cell, which must give 50 % for delays and one pair of slew thresholds on both edges with no derate. The deck, the characteriser and its setting take the library's kit entry and the thresholds with no default.
     - ``test_the_deck_measures_slews_at_the_headers_thresholds``, ``test_slew_thresholds_out_of_order_or_range_fail``, ``test_a_garbled_asap7_header_fails``; the arcs items of ``signoff run signoff/asap7_cells.toml``
   * - F19
     - The characteriser works in ns, pF, nW and pJ, and ASAP7's Liberty in ps, fF, pW and fJ, so its numbers written as they stand would be a thousand times off.
     - serious
     - The header's units are read, checked against the units that the kit entry gives, and the writer scales every table, capacitance, leakage and limit into them.
     - ``test_asap7_units_are_a_thousand_of_the_characterisers``, ``test_the_writer_turns_ns_pf_nw_and_pj_into_the_headers_units``, ``test_a_garbled_asap7_header_fails``
   * - F20
     - The kit's ``.sp`` writes each FinFET the CDL way, ``M`` with a width. ngspice 45 ran no analysis on such a line with the OSDI model ("incomplete or empty netlist"), refused ``W`` on an ``N`` line as an unknown parameter, and the extraction holds resistors of 10 micro-ohms.
     - serious
     - Each MOSFET takes the letter N and loses its width, keeping L and nfin, and resistors under 0.05 ohm are raised to it, as the sign-off's own runs raise them. The converted netlist is written under ``build/asap7/netlists/``.
     - ``test_the_kit_netlist_takes_the_osdi_form``, ``test_a_garbled_kit_netlist_fails``, ``test_the_xnor2_netlist_has_the_kits_ports``, ``test_xnor2_arc_agrees_with_an_independent_run``
   * - F21
     - The ASAP7 Liberty ships gzipped, and its operating conditions give no ``tree_type``, which the header reader required.
     - minor
     - The reader opens a ``.gz`` file as text, and ``tree_type`` is written only where the shipped header has one.
     - ``test_the_asap7_header_is_read``, ``test_the_header_matched_at_the_target_corner``
   * - F22
     - OpenSTA weighs every internal_power group of a related pin alike where the output's function depends on that pin, whatever the group's ``when``. Its power for an fa_2 event with the side inputs held is the mean over the side states' tables, not the held state's table.
     - moderate
     - None in the library, whose per-state tables are right for a tool that reads ``when``. The power check states what it shows, the split counted once, and the finding stands on ``signoff/pending``.
     - ``test_openstas_power_against_a_hand_calculation`` on ``tests/cases/fa2_power_by_hand.lib``; ``review:opensta_power_when``
   * - F23
     - OpenSTA gives an output that no timing arc joins to the toggling input the default input activity, a tenth of a toggle a period, so a power library without arcs reads ten times low. Our first library by hand had none.
     - minor
     - The library by hand carries a timing group for every input of each output, as every written library does.
     - ``test_openstas_power_against_a_hand_calculation``
   * - F24
     - The held leakage transient added an analysis for every leakage state, and the run's own count of its analyses stopped the first build that carried it.
     - minor
     - The deck counts two analyses for each leakage state.
     - ``test_deck_runs_one_copy_an_edge``; every Liberty build
   * - F25
     - The hd path first held a221oi_1 with B1 and B2 low and mux2i_1 with A1 low. A unate arc's tables take its slowest side state, so OpenSTA read the falling input's arrival 10.4 % longer than ngspice at tt_025C_1v80 (1.5517 against 1.4053 ns).
     - moderate
     - The path holds the states that the tables describe, B1 high and A1 high, where the two agree within 2 %. A tool that knows a faster side state can't get it from these tables, which stands on ``signoff/pending``.
     - the timed_path rows of ``signoff run signoff/sky130hd_cells.toml``; ``review:unate_side_state_paths``
   * - F26
     - Moving the path's end load to another line of its deck made the operating point of the five-cell XNOR2 chain fail in ngspice ("timestep too small", gmin and source stepping failed) at tt_025C_0v65, with the same circuit.
     - moderate
     - The path deck is a template like the cell deck, and raises the operating point's iteration limit to 500 with ``itl1``, which changes no converged value: the arrivals of every path came out as in the CI run of a9bf564 to the printed digits.
     - ``test_the_direct_run_measures_the_end_edge_of_each_input_edge``; the timed_path rows of ``signoff run signoff/asap7_cells.toml``
   * - F27
     - Rounding each of Equation 7's fractions to the nearest unit left the mixed inverter 5.4 % over the single one's power at VTH - 0.05 V in the leakage-weighted setting, where two VTL units of the n device carry half the power (ratio 1.07 of the allowance).
     - moderate
     - Each fraction is rounded down or up, and the pair whose worse error of Equation 6 by the law and the measured powers is least is kept. The errors it leaves are reported per device.
     - ``test_the_rounding_keeps_the_pair_of_least_worse_error_and_leaves_a_zero_finger_out``; spec mixvt_match
   * - F28
     - The saturation fit's VT of a unit device moved 74 to 90 mV under a delvto of 100 mV, since the fit's window and alpha move with the shift, so a check of the shift by that VT failed on a shift that had taken.
     - minor
     - The sweep's check reads the constant-current VT, which moved 88 to 102 mV, and the bound is a quarter of the shift, enough to tell a dropped or reversed alter.
     - ``test_the_moved_check_just_inside_and_past_its_share_and_the_wrong_way``
   * - F29
     - The charge through the drain of the device that turns off holds its drain junction and gate-drain charge beside the short-circuit current: the hvt inverter keeps a short-circuit share of 9 to 12 % at 1.40 V, where the Veendrick cube is zero, and a probe of the lvt inverter at 1.8 V and a 0.1 ns ramp put the channel's charge at 0.77 fC against 2.66 fC through the drains.
     - moderate
     - None yet. The split is the one the specification names, and its second method agrees with it within 0.3 %, since both count the same charge. The measured reduction reads low against the cube, which the report says.
     - ``review:shortcircuit_drain_charge`` on ``signoff/pending``; ``test_the_second_method_within_five_percent_at_one_point_of_a_real_run``
   * - F30
     - The sky130 lvt p device at ff conducts 315 nA at VGS = 0 with 1.40 V on its drain at 85 C and 969 nA at 125 C, past the constant current of 286 nA, so the sweep, which starts at VGS = 0, can't place its constant-current VT at the training supplies and the drain lowering of that pair can't be measured.
     - moderate
     - None yet. The fit is refused, lvt is held back at ff by its row on ``signoff/pending``, and a sweep that reaches below VGS = 0 is the fix.
     - ``test_the_leaky_lvt_p_device_at_ff_passes_the_constant_current_at_vgs_zero``, and ``test_the_leaky_lvt_p_device_at_ff_has_a_drain_lowering`` as a listed miss, on ``tests/cases/sky130_ff_lvt_p_iv_85C.csv``; ``fit:sky130:lvt:ff``
   * - F31
     - The shipped ss and ff Liberty of sky130_fd_sc_hd do not follow the kit's own ss and ff model sections. Against them our tables are 5.6 to 17.4 % off in median at ss_100C_1v60, fast, and 3.8 to 24.2 % at ff_n40C_1v95, slow, against 2.4 to 8.9 % at tt, while signoff's arcs check passes every table against its own runs.
     - serious
     - None in the method, which follows the kit's models. Each cell whose median passes 10 % is left out at that corner, seven in all, so the configuration can't run its own checks of fa_2's power, the path and the mappings at the two shipped corners, and the slow sample stays out of CI.
     - ``sky130hd_corners`` in the clean-clone ``make full`` run of 0aa37d0 and its rerun of 705da7f; the rows ``sky130hd_corners:liberty:CELL/CORNER/present`` and ``release:sky130hd_sample_slow``
   * - F32
     - The operating point of a state whose internal nodes float at -40 C did not converge, and ngspice's transient fallback left a node unsettled, so mux2i_1 with A1 high at ff_n40C_1v95 wrote 4.80 pW against 0.159 pW from its second method.
     - moderate
     - The leakage runs take vntol 3 mV and an iteration limit of 10000 with the transient fallback off, so their operating points converge or the run fails. The state reads 8.65 fA at both gmins within 0.65 % in a leakage deck of 71dd451.
     - ``test_leakage_runs_after_the_edges_at_two_gmins_where_gmin_no_longer_moves_it``; mux2i_1 at ff_n40C_1v85 in the leakage rows of the clean-clone ``make full`` run of a545cdf, 0.72 %
   * - F33
     - Every hdll header derates its slews by 0.75 on 20 and 80 % thresholds, and the build refused any derate but 1, so no hdll cell could be written.
     - serious
     - The decks drive a table slew S with the ramp whose 20 to 80 % time is 0.75 S and write each measured time over the derate, the timed path drives its ramp alike, and a derate outside 0 to 1 stops the build.
     - ``test_a_derated_table_slew_drives_and_reads_by_hand``, ``test_a_derated_deck_reads_its_slews_over_the_derate``, ``test_a_derate_outside_zero_to_one_fails``; signoff's arcs check of ``sky130hdll_sample`` in CI
   * - F34
     - Leakage at gmin 1e-15 carried ngspice's junction shunt, 81 % of nor3_4's quietest state at tt_025C_1v50, and the held transient shared it.
     - serious
     - Operating points at gmin 1e-18, checked at 1e-19.
     - leakage rows, ``make full`` of a545cdf
   * - F35
     - ASAP7 L at ff passed its held-out points at 0.996 and missed at 1.008 between them, at 0.51 V and -40 C, where no point looked.
     - serious
     - ASAP7 benches judge the midway supplies; L held back at ff.
     - ``fo4_between``, ``make full`` of 8fded13
   * - F36
     - The method notes did not say that the FO4 chain's devices carry no drain or source junctions, so a fit checked against a chain with drawn junctions predicts it short.
     - minor
     - The notes and the README say so.
     - none; documents only
