# Liberty notes

## Design

We write NLDM Liberty for three libraries. Each cell at each corner is its own small library, written to `build/lib/LIBRARY/CORNER/CELL.lib`. A cell configuration of `signoff/` names its cells and corners in its locked limits: the full configurations `sky130hd_cells`, `sky130hd_corners`, `sky130hdll_cells` and `asap7_cells` hold every cell and corner below, and the four sample configurations that CI builds hold six of the 52 libraries.

| library | cells | corners | netlist | units |
| --- | --- | --- | --- | --- |
| sky130hd | a221oi_1, mux2i_1, fa_2, nor3_4, clkbuf_8 | tt_025C_1v80, tt_025C_1v50 | Magic's C extraction from `signoff extract` | ns, pF, nW |
| sky130hd, SS and FF | the same five | ss_100C_1v60, ss_100C_1v50, ff_n40C_1v95, ff_n40C_1v85 | as above | as above |
| sky130hdll | the twins of a221oi_1, mux2i_1, nor3_4 and clkbuf_8 | tt_025C_1v80, tt_025C_1v50, ss_n40C_1v44, ff_100C_1v95 | as above, from the hdll layout | as above |
| asap7 | XNOR2x1 in R, L and SL | tt_025C_0v70, tt_025C_0v65 | the kit's `.sp` | ps, fF, pW |

The first corner of each pair is shipped, so the kit's own tables give the reference there. The second is a supply that no shipped corner has: 1.50 V at tt between the shipped 1.44 V and 1.56 V corners of sky130, 1.50 V at ss and 100 C between ss_100C_1v40 and ss_100C_1v60, 1.85 V at ff and -40 C between ff_n40C_1v76 and ff_n40C_1v95, and 0.65 V between ASAP7's 0.63 V and 0.70 V. An SS or FF corner simulates the kit's ss or ff model section at the corner's temperature.

    make liberty                                         # extracts the hd and hdll cells, then builds all 52 libraries
    cellvtscale liberty --configuration sky130hd_sample_target --extract
    cellvtscale liberty --library sky130hd --corner tt_025C_1v50 --cell sky130_fd_sc_hd__nor3_4
    cellvtscale liberty --library asap7 --cell XNOR2x1_ASAP7_75t_SL

`make liberty` names the full configurations of both libraries in one command, so all their cells share one pool of ngspice slots, and the cells with most events go first. A cell and corner that several named configurations hold is built once. The characteriser simulates the netlist that `signoff` simulates again, so the two differ only by their decks. For sky130hd that is the netlist that `signoff extract signoff/sky130hd_cells.toml` writes, with the models of `libs.tech/combined`. For ASAP7 it is the cell's subcircuit in the kit's `.sp` of its flavour, with every subcircuit that it places, run with BSIM-CMG through `bsimcmg.osdi` and `7nm_TT.pm` as the asap7 kit entry loads them for the device fits. The kit entry of each library names its shipped Liberty, LEF and netlists, its rails and the units of its Liberty. No other module names these files.

- **Header.** The shipped header of the cell's own library is read with liberty-parser, from the shipped corner of the same process and temperature at the nearest supply at or above the corner's: tt_025C_1v80 for both tt corners, ss_100C_1v60 for ss_100C_1v50 and ff_n40C_1v95 for ff_n40C_1v85, and ASAP7's TT NLDM library of the cell's threshold flavour. ss_100C_1v50 lies 0.10 V from both ss_100C_1v40 and ss_100C_1v60, whose headers differ in `default_max_transition` (10 against 1.5 ns), so the rule takes the upper one rather than leave it to rounding. The starting grid is that file's too. Units, thresholds, the slew derate and the voltage map are kept, and the operating conditions are renamed for the corner with its supply and temperature. The units must be those that the kit entry gives, and the characteriser, which works in ns, pF, nW and pJ, writes its tables in them. A comment names the command that wrote the file. A temperature outside -40 to 125 C is accepted and marks the library extrapolated, in an `extrapolated` attribute of the header and in the report.
- **Cells.** Functions and pin directions come from the shipped Liberty's function attributes, the area from the kit's LEF, and timing_sense from the function. Each input pin has `related_power_pin` and `related_ground_pin`, and the cell keeps its pg pins, VPWR, VGND, VPB and VNB on sky130 and VDD and VSS on ASAP7.
- **Arcs.** An event is an input edge at one side state, with the outputs that it switches. A non-unate pin (fa_2's inputs to SUM, mux2i_1's S) gets one timing group per side state, with `when`, `sdf_cond` and the sense within that state. A unate pin with several side states (a221oi_1, mux2i_1's data inputs, fa_2's inputs to COUT) gets one group. At each grid point both its delay and its transition table take the event of the largest delay on that output edge, as a timer that reruns the arc sees it. Its events are first run at the grid's four corners and its centre, and only events that have the largest delay of one edge at one of those points get the full grid. Where two states' delays cross and their slews differ there by more than the arcs allowance, the arc is written per side state like a non-unate pin (section The slowest event of a unate arc).
- **Tables.** cell_rise, cell_fall, rise_transition and fall_transition per arc, rise_power and fall_power per arc in an internal_power group, leakage_power per input state with `when`, and rise and fall capacitance per input pin.

## Decks

The deck template is `cellvtscale/templates/liberty_cell.sp.j2`. A deck holds one copy of the cell. Every input pin has a pulse source behind an ammeter, the supply has its own source, and each output drives a load capacitor behind an ammeter. Before each transient the control block sets the loads and the sources with `alter`: the switching pin gets a straight ramp and the side pins get pulses whose two levels are equal. Each point of a table runs two transients, one with the input rising and one with it falling, and each starts from the operating point before its ramp. An ngspice process loads the models once and then runs many such transients. `.measure` takes each delay, slew, charge and settled level.

- The ramp's time between the slew thresholds is the slew, so the full ramp is the slew over the share of the swing between them, 0.6 for sky130's 20 % and 80 % and 0.8 for ASAP7's 10 % and 90 %. The header must give 50 % for delays and the same slew thresholds on both edges, with no derate, or the build stops.
- The probe runs each event at the grid's four corners and its centre, with 40 ns past the ramp and ngspice's default largest step of a fiftieth of the run. From the probe's delay plus slew of each event and input edge, bilinear between the four corners, every grid point gets its own window and step. The run lasts eight times the predicted delay plus slew past the ramp, and no less than 1 ns, and its largest step is the ramp plus the predicted delay and slew, over ten.
- Every output must lie within 1 % of its rail at the end of its run. A run that has not settled stops the build.
- Power runs use reltol 1e-4, with `trtol=3`, Gear integration and a charge tolerance of 1e-16 C.
- Leakage is taken by an operating point per input state at the end of the probe's first process, after its edges, at gmin 1e-18, and again at gmin 1e-19 for the own check's second value. ngspice puts gmin across every junction, about 1.5 fA a junction at 1.5 V and gmin 1e-15, which together lift the quietest state of nor3_4 at tt_025C_1v50 by 81 %. Below gmin 1e-19 ngspice gives the same operating point. The transients keep ngspice's default gmin of 1e-12, which the sign-off's own runs use, because the operating point of stacked nodes before each edge moves with it.
- At these gmins a node inside an off stack steps by millivolts between Newton iterations, most at -40 C, so the leakage runs take vntol 3 mV, an iteration limit of 10000 and reltol 1e-6. ngspice's transient fallback is off for them, since its 10 us leaves such a node unsettled, so an operating point that does not converge fails the run. Under about 0.2 fA ngspice's supply current is noise: in leakage decks of this template at commit 71dd451 the hdll a221oi_1 and nor3_4 at ss_n40C_1v44, which are left out there, read -0.2 to 0.1 fA in some states. A leakage at or below zero fails the run.
- A pass's transients, and the off-grid wave's, are split over ngspice processes of at most 1400, keeping each point's two edges together. In the `make full` run of 4ef39be sky130's models took 10.3 to 10.8 s to load and a transient of one copy 0.03 to 0.19 s after the load, so a full process keeps the load near a tenth of its run. A pass with fewer transients pays its load in full.
- The run pool records the CPU time of each ngspice process. After the cells are written, the build times one process per corner that loads the models and a cell and runs nothing, because ngspice's own load time is wall-clock and counts the wait for a core. The report gives each cell's core-seconds, the load's share and the cost of a transient with and without its share of the load.
- Cells run side by side, and every ngspice run takes one of the pool's slots under `build/slots/`, which the device sign-off running beside the build shares. The cells with most events go first.

### One copy a transient

Our first builds held one copy of the cell per load in a shared transient. There every copy takes the time steps of every other copy's edges. On fa_2 at tt_025C_1v80, 21 copies in one transient cost 0.31 to 0.32 s a copy and edge after the model load, against 0.08 to 0.13 s with one copy a transient. The figures of the two decks at the same points, windows and step limits are compared in `test_one_copy_a_transient_keeps_the_shared_transients_figures`, against values that the shared-transient deck of commit a8c16af wrote (`tests/cases/shared_transient_tt_025C_1v80.csv`, from `tests/cases/shared_transient_values.py` run at that commit). On one arc of a221oi_1 and one of fa_2 at three loads, delays agree within 0.1 %, energies and charges within 0.22 %, and slews within 0.63 %. The larger differences sit on slews of up to 0.1 ns. Against a run with a hundred times finer step the shared deck is off by up to 0.53 % on those slews, so they carry the truncation error that trtol 3 allows in either deck. The bar of 0.2 % that the design review sets for this comparison (R37) is missed, and the test is a listed miss (`review:slew_truncation_error`).

### The step limit

ngspice's largest time step defaults to the `tran` step, which our first builds set to a fiftieth of the run. The fa_2 miss at tt_025C_1v50 came from a slew table, so we scanned CIN falling to COUT at 1.5 V in a probe deck outside the build, with one copy of the extracted cell, the build's options and a 30 ns run. Over the step limits 0.6, 0.1, 0.03, 0.01 and 0.003 ns the COUT slew at 0.969 ns and 0.188 pF read 592.6, 592.6, 591.4, 590.7 and 590.6 ps, and trtol 1 and 0.5 at the default step read 591.9 and 591.3 ps. The value moves by 2 ps with the step and the tolerance, smoothly across the scan, about a quarter of the refinement's bound there (7.4 ps). It is not what failed the cell, as the section on arcs explains.

Each transient now gives its largest step from its own predicted edge. Against the same transients with a ten times finer step, on fa_2 at tt_025C_1v50 (CIN rising and falling with A high and B low, at 0.969 ns and 0.188 pF and at 0.023 ns and 1.4 fF), delays move by at most 0.03 %, energies by 0.13 % and slews by up to 0.27 % (SUM fall, 68 ps). With a hundred times finer step the slews of up to 0.1 ns move by up to 0.85 %. So below the step that the edge sets, trtol rules the slews, and a tighter trtol is the lever for them. `test_the_edge_step_limit_against_a_step_ten_times_finer` holds that comparison at 0.2 % and is a listed miss on the same row.

## Cost

The figures below come from `build/lib/LIBRARY/CORNER/report.csv` of the clean-clone `make full` run of commit 4ef39be on 2026-12-21. It ran on 6 cores beside a 2-core CI run on the other two, and its build shared the pool's 6 slots with the device configurations. Core-seconds are the CPU time of the cell's ngspice processes. The report's transients, processes and core-seconds include the off-grid wave, so the table gives them less the wave, whose own figures are in the section on own checks, and takes the load share and the costs a transient from what remains. Each transient is one copy of the cell and one input edge, so its cost after the model load is the floor for this deck. The model load, timed alone at the end of the build, was 10.8 s at tt_025C_1v80 and 10.3 s at tt_025C_1v50.

| cell | corner | grid | passes | transients | processes | core-s | load share | core-s a transient | after the load |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| a221oi_1 | tt_025C_1v80 | 17 by 11 | 3 | 5754 | 6 | 594.3 | 0.109 | 0.103 | 0.092 |
| clkbuf_8 | tt_025C_1v80 | 11 by 10 | 3 | 470 | 4 | 59.9 | 0.723 | 0.127 | 0.035 |
| fa_2 | tt_025C_1v80 | 13 by 13 | 4 | 8928 | 9 | 1811.8 | 0.054 | 0.203 | 0.192 |
| mux2i_1 | tt_025C_1v80 | 17 by 11 | 3 | 4872 | 6 | 371.4 | 0.175 | 0.076 | 0.063 |
| nor3_4 | tt_025C_1v80 | 21 by 15 | 4 | 4176 | 6 | 474.9 | 0.137 | 0.114 | 0.098 |
| a221oi_1 | tt_025C_1v50 | 15 by 10 | 3 | 4732 | 6 | 427.3 | 0.144 | 0.090 | 0.077 |
| clkbuf_8 | tt_025C_1v50 | 10 by 9 | 3 | 382 | 4 | 53.5 | 0.768 | 0.140 | 0.033 |
| fa_2 | tt_025C_1v50 | 11 by 9 | 3 | 5184 | 6 | 998.4 | 0.062 | 0.193 | 0.181 |
| mux2i_1 | tt_025C_1v50 | 16 by 11 | 4 | 4644 | 6 | 378.9 | 0.163 | 0.082 | 0.068 |
| nor3_4 | tt_025C_1v50 | 16 by 11 | 3 | 2316 | 4 | 258.8 | 0.159 | 0.112 | 0.094 |

The ten libraries' grid passes took 5429 core-seconds, 90.5 core-minutes against the budget's 60, and 7370 core-seconds, 122.8 core-minutes, with their off-grid waves. The run's whole Liberty item, all sixteen libraries with the extraction and the timed loads, took 165.0 core-minutes in 2697 s. The grids, passes and transients are those of the CI run of e095cb7 on 8 cores, but each cell's core-seconds are 11 to 40 % higher here, clkbuf_8's aside, which stayed within 2 %. We have not traced that rise. The same build of a8c16af, with one copy per load in shared transients, took about 190 core-minutes for nine libraries, fa_2 at tt_025C_1v50 failing, and fa_2 at tt_025C_1v80 alone 8176 core-seconds there against 1812 here.

- In the CI run of 8d565fb the device configurations ran side by side with the build, every core was busy throughout, and the same build took 82.2 core-minutes in 1330 s. Its transients cost 10 to 20 % more CPU time there than in the CI run of e095cb7, fa_2's 0.174 s after the load at tt_025C_1v80 against 0.151 s.
- fa_2 at tt_025C_1v80 is a third of the build. Its transients cost twice those of the other cells, since each runs two outputs and its SUM path has two stages, and its grid needed four passes.
- The load share stays near a tenth wherever a pass fills a process. clkbuf_8, with one event, and the small refinement passes of every cell pay a whole load for a few hundred transients.
- As a check of the floor, the first 20 transients of fa_2's first process at tt_025C_1v80, cut out and run alone on an idle machine, took 0.086 s a transient after a 6.9 s load. The `make full` build paid 0.192 s after the load, with its 6 ngspice workers and the device sign-off sharing its cores and the CI run on the other two, and over every point of the grid, slow edges included.

## Energy

The energy of an event in the run of one edge is the charge from the copy's supply, less the charge into the loads where the supply charges them, less the static current times the run, times VDD. The loads' share is subtracted as measured in the same run, not as a nominal CV^2. The static current is the mean of the two states' currents, each read before the ramp of the run that starts in it. Late in a run the supply still carries a slow tail, up to hundreds of times the static current, so a reading there would take real switching energy out.

An input edge of fa_2 that switches SUM and COUT is one event. Its internal energy, with both loads' shares out, is split evenly over the SUM and COUT arcs of that side state, so a power tool that adds both pins counts it once. States where SUM switches alone keep their whole energy on SUM.

Where every side state of a unate arc ran the full grid, as for fa_2's COUT and mux2i_1's data inputs, the arc's internal_power is written once per side state with `when`, so COUT's half always belongs to the event that SUM's half belongs to. Otherwise, as for a221oi_1, it takes the energy of the event that is slowest at that point for that edge.

## Grid

The grid starts from the shipped template's indices, seven slews from 0.01 to 1.5 ns and seven loads per output up to the shipped max_capacitance. After each pass we compare every delay and slew table with direct runs at the centre of every grid cell, the last intervals included. A centre that misses a quarter of 5 % or 2 ps gets a new point in the axis whose curvature predicts the larger interpolation error. The curvature comes from three neighbouring grid points, and of the two such stencils that hold an interval the flatter one counts. At most five refinement passes and sixteen new points an axis are allowed, and a cell that still misses stops the build.

The shipped grid is far from the quarter. In a build before the first Liberty commit, with both edges in one transient, nor3_4's centres at tt_025C_1v80 on the shipped grid missed by up to 8.5 quarters, 10.6 %, on the fall delay from C at 1.075 ns, which is twice the whole allowance.

Each library's `build/lib/LIBRARY/CORNER/report.csv` gives per cell the grid, the events on the full grid, the passes and points, the worst centre as a share of the quarter, the transients and processes, the core-seconds of its ngspice processes with the model load's share and the cost of one transient with and without it, the largest slew jump, the arcs written per side state and the side states past the written slew (section The slowest event of a unate arc). `signoff run signoff/sky130hd_cells.toml` gives the kit median at tt_025C_1v80 and each arcs item. The closing note of each issue gives these figures with the CI run that made them.

### The slowest event of a unate arc

A unate arc over several side states has one delay and one slew table, and both take the event with the largest delay on the output edge at each grid point. A timer, the sign-off and an engineer who reruns the arc all judge the slew of that event, so the two tables must come from the same state.

Where two states' delays cross, the slew table steps from one state's slew to the other's. Refinement judges a slew table only in grid cells whose four corners share their slowest event. In the others we find, along each cell edge whose ends have different slowest events, where the two delays cross, both linear between the ends, and take the difference of the two slews there. The build's report gives the largest such jump per cell and corner, as a share of the allowance of the shorter slew. A jump past the allowance means one table can't be both the slowest event's and smooth, so the arc is split into one timing group per side state with `when` and `sdf_cond`, each state on the whole grid, and refinement goes on with the split arcs. The report names each split arc with the jump that split it, and the transients that its states added beyond the events already on the grid, with their core-seconds at the cell's mean cost a transient. A cell is never left out for a jump.

The earlier rule took the longest slew of any state for the transition table. It came from fa_2 at tt_025C_1v50, which was once left out after five passes with the centre of fall_transition from CIN to COUT at 0.969 ns and 0.188 pF at 1.08 of the quarter. There the COUT fall delays of A high with B low and of A low with B high cross near 0.188 pF (1502.39 and 1502.43 ps at the centre) while their slews differ by 14.5 ps (590.6 and 576.1 ps), a jump of 2.5 % that now lies inside the allowance and is reported. The longest slew, though, often came from a faster state. mux2i_1's A1 falling with S high at tt_025C_1v80, 0.165 ns and 0.77 fF, has 0.147 ns and 0.087 ns with A0 high and 0.117 ns and 0.123 ns with A0 low, and that rule wrote 0.147 ns and 0.123 ns, 42 % past the slew of the event that sets the delay.

The libraries rebuilt with this rule in the clean-clone `make full` run of commit 3dab350 on 2026-12-21, on 6 cores beside a 2-core CI run, all passed the own off-grid check, which judges the delay and the slew of the event with the largest delay at each unseen point, and `signoff` passed every cell configuration. No arc was split. The table sets each cell beside the `make full` run of 4ef39be, whose transition tables took the longest slew. Transients and core-seconds include the off-grid wave. The largest jump is that of fa_2's COUT, from A at tt_025C_1v80 at 0.203 ns and 0.5 fF (50.50 ps with B low and CIN high to 49.51 ps with B high and CIN low) and from CIN at tt_025C_1v50 at 0.01 ns and 0.234 pF (697.8 to 710.0 ps).

| cell | corner | grid | grid at 4ef39be | events | passes | transients | at 4ef39be | core-s | at 4ef39be | off-grid worst | largest jump |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| a221oi_1 | tt_025C_1v80 | 17 by 11 | 17 by 11 | 7 | 3 | 7994 | 7994 | 769.3 | 811.1 | 0.186 | none |
| clkbuf_8 | tt_025C_1v80 | 11 by 10 | 11 by 10 | 1 | 3 | 650 | 650 | 92.4 | 78.8 | 0.265 | none |
| fa_2 | tt_025C_1v80 | 12 by 11 | 13 by 13 | 12 | 4 | 9624 | 12384 | 1810.0 | 2482.3 | 0.247 | 0.399 |
| mux2i_1 | tt_025C_1v80 | 17 by 11 | 17 by 11 | 6 | 3 | 6732 | 6792 | 500.9 | 502.9 | 0.185 | none |
| nor3_4 | tt_025C_1v80 | 21 by 15 | 21 by 15 | 3 | 4 | 5856 | 5856 | 649.6 | 650.2 | 0.236 | none |
| a221oi_1 | tt_025C_1v50 | 15 by 10 | 15 by 10 | 7 | 3 | 6496 | 6496 | 535.3 | 563.4 | 0.202 | none |
| clkbuf_8 | tt_025C_1v50 | 10 by 9 | 10 by 9 | 1 | 3 | 526 | 526 | 80.0 | 75.2 | 0.250 | none |
| fa_2 | tt_025C_1v50 | 11 by 9 | 11 by 9 | 12 | 3 | 7104 | 7104 | 1234.8 | 1343.2 | 0.241 | 0.349 |
| mux2i_1 | tt_025C_1v50 | 16 by 12 | 16 by 11 | 6 | 3 | 6864 | 6444 | 539.5 | 497.9 | 0.147 | none |
| nor3_4 | tt_025C_1v50 | 16 by 11 | 16 by 11 | 3 | 3 | 3216 | 3216 | 412.1 | 365.0 | 0.216 | none |

- The ten libraries took 55062 transients and 110.4 core-minutes, against 57462 and 122.8 at 4ef39be. In both runs the full grid held the same events of every cell, so the rule of the longest slew had added no event there. fa_2 at tt_025C_1v80 ended on a smaller grid. The other cells' costs moved by -5 to +13 %, within the run-to-run spread of the Cost section.
- The six ASAP7 libraries have only non-unate arcs, and their grids, transients and off-grid figures are those of 4ef39be.
- `cellvtscale arc-point` on the rebuilt mux2i_1 at tt_025C_1v80, A1 falling with A0 and S high at 0.165 ns and 0.77 fF, gave cell_rise 0.14702 ns in the table against 0.147 ns in the direct run (0.002 of the allowance) and rise_transition 0.086999 ns against 0.086606 ns (0.091). The same command with A0 low reads the same table against 0.11689 ns and 0.12292 ns, 5.2 and 5.8 of the allowance, which is the next point.
- The slews against the kit's tables at tt_025C_1v80 moved closer: mux2i_1's median from 6.52 to 4.75 % and its 90th percentile from 23.82 to 8.73 %, a221oi_1's median from 7.13 to 6.12 %, and `signoff`'s kit median of `sky130hd_sample_shipped` from 5.82 to 4.89 %. The kit's tables appear to take the slew of the same event.

### Side states faster than the table

A side state that never has the largest delay on an edge is simulated only at the probe's five points. Where its slew is longer than the written one, a path that holds that state sees a longer slew than the table gives. The report's column `shadowed_past` lists each arc and edge where such a state passes the written slew by more than the allowance, with the largest difference at those points. In the `make full` run of 3dab350:

| cell | corner | arc | state | probe point, ns and pF | its slew, ns | written, ns | of the allowance |
| --- | --- | --- | --- | --- | --- | --- | --- |
| a221oi_1 | tt_025C_1v80 | fall_transition of A1 | A2&B1&!B2&!C1 | 0.01 and 0.0005 | 0.05433 | 0.04782 | 2.72 |
| a221oi_1 | tt_025C_1v80 | fall_transition of A2 | A1&B1&!B2&!C1 | 0.01 and 0.0005 | 0.05403 | 0.04754 | 2.73 |
| fa_2 | tt_025C_1v80 | rise_transition of CIN to COUT | !A&B | 1.5 and 0.0005 | 0.06638 | 0.06015 | 2.07 |
| fa_2 | tt_025C_1v80 | fall_transition of CIN to COUT | A&!B | 0.1225 and 0.0121 | 0.09427 | 0.08925 | 1.12 |
| mux2i_1 | tt_025C_1v80 | rise_transition of A0 | !A1&!S | 1.5 and 0.0005 | 0.29972 | 0.23937 | 5.04 |
| mux2i_1 | tt_025C_1v80 | fall_transition of A0 | A1&!S | 1.5 and 0.0005 | 0.23872 | 0.16941 | 8.18 |
| mux2i_1 | tt_025C_1v80 | rise_transition of A1 | !A0&S | 1.5 and 0.0005 | 0.34447 | 0.23975 | 8.74 |
| mux2i_1 | tt_025C_1v80 | fall_transition of A1 | A0&S | 1.5 and 0.0005 | 0.23755 | 0.17195 | 7.63 |
| a221oi_1 | tt_025C_1v50 | fall_transition of A1 | A2&B1&!B2&!C1 | 0.01 and 0.0005 | 0.06765 | 0.05885 | 2.99 |
| a221oi_1 | tt_025C_1v50 | fall_transition of A2 | A1&B1&!B2&!C1 | 0.01 and 0.0005 | 0.06724 | 0.05853 | 2.97 |
| fa_2 | tt_025C_1v50 | rise_transition of CIN to COUT | !A&B | 1.5 and 0.0005 | 0.07660 | 0.06767 | 2.64 |
| fa_2 | tt_025C_1v50 | fall_transition of CIN to COUT | A&!B | 0.1225 and 0.0121 | 0.13172 | 0.12297 | 1.42 |
| mux2i_1 | tt_025C_1v50 | fall_transition of A0 | A1&!S | 1.5 and 0.0005 | 0.28617 | 0.19104 | 9.96 |
| mux2i_1 | tt_025C_1v50 | rise_transition of A0 | !A1&!S | 1.5 and 0.0005 | 0.37890 | 0.28890 | 6.23 |
| mux2i_1 | tt_025C_1v50 | fall_transition of A1 | A0&S | 1.5 and 0.0005 | 0.28377 | 0.18832 | 10.14 |
| mux2i_1 | tt_025C_1v50 | rise_transition of A1 | !A0&S | 1.5 and 0.0005 | 0.42348 | 0.28993 | 9.21 |

The probe's runs take ngspice's default largest step, not the grid's step limit. As a second simulation at one probe point, `cellvtscale arc-point` on mux2i_1 at tt_025C_1v80 as `cellvtscale liberty` built it at c3f6743, whose characteriser is that of 3dab350, A1 rising with A0 and S high at 1.5 ns and 0.5 fF, ran that state with a 5 ps step limit and gave a fall slew of 0.23673 ns against the probe's 0.23755 ns, while the table gives 0.172 ns, 5.5 of the allowance short. These are the slews of a timer that knows the side state, which one table per arc can't give. The kit's tt_025C_1v80 library also writes one timing group for each of these pins, without `when`, and `review:unate_side_state_paths` on `signoff/pending` holds the paths' side of it.

Centres serve refinement only. The own off-grid check of the next section judges other points, at 30 % and 70 % of every interval in both axes. One weakness of judging centres alone stands on `signoff/pending`: where the curvatures along slew and load have opposite signs they cancel at the centre, and a miss at the middle of a cell's edge goes unseen by refinement (`review:edge_midpoints`). The off-grid points lie on the edges' thirds, not their middles, so they see such a miss only in part.

## Own checks

`signoff` judges each table at one grid point and one point between grid points, and compares capacitance, leakage and energy only within a factor of 1.35. Our own checks hold every library that the build writes to tighter bounds. The build runs their simulations and writes the values of the second methods beside each library as `build/lib/LIBRARY/CORNER/CELL.checks.csv`. The bench `own` of each cell configuration, `cellvtscale checks --configuration NAME` at each corner, reads the written Liberty with liberty-parser, compares, and prints one figure a check. Its [[spec]] rows bound them, so a miss fails the sign-off and CI. signoff takes a state's leakage from ngspice at gmin 1e-15 at the lowest, whose shunt across every junction lifts the quietest states past its factor of 1.35 against ours. 14 such states of the full configurations stand on `signoff/pending` with `tool:` rows, and the leakage check below stands in for them.

| check | second method | figure | bound |
| --- | --- | --- | --- |
| off-grid delay and slew | direct runs at one checkerboard point a grid cell | worst error of the written table's bilinear value, as a share of 5 % or 2 ps | 1.0 |
| leakage per state | the same state's operating point at gmin 1e-19, where gmin no longer moves it | worst error of the written value | 5 % |
| switching energy | the whole run's supply energy from time zero, less C VDD^2 of each load that the edge raises with C from the load's own charge, less the operating points' leakage over the run | worst error of rise plus fall energy at the smallest load, every slew, every power table | 5 % |
| OpenSTA's power, where the configuration holds fa_2 | the same second method for the event of fa_2 | error of OpenSTA's internal power times the period, A toggling once a period | 5 % |

- **Off-grid points.** In each grid cell we take one point, at 30 % of its slew interval and 70 % of its load interval where the cell's two indices add up to an even number, and the other way round where they add up to an odd one. So every interval of both axes, the last included, is seen at 30 % and at 70 % wherever the other axis has two intervals or more. Each point runs every event on the full grid, one copy a transient, in one more wave of processes after the last refinement pass, since the grid is final only once that pass has been read. Refinement never simulates these points. A cell whose worst point misses is left out of the written library by the build, as a cell that misses refinement is, and the bench judges the written files again, which also catches a writer fault.
- **Leakage.** Both operating points run in the probe's first process. The written value is taken at gmin 1e-18 and the second at gmin 1e-19, so a shunt left in the written value, or an operating point that lands on another solution, shows against it.
- **Energy.** The first method subtracts the charge into every load and the static current read before the ramp, over the run from the ramp's start. The second takes the run from time zero, subtracts C VDD^2 only for the loads that the edge raises, and takes the leakage from the operating points of the event's two states. The written tables split an fa_2 event over SUM and COUT, and the second method is split alike.
- **OpenSTA's power.** `sta/fa2_power.tcl` reads the library of fa_2 and `sta/fa2_power.v`, sets the input slew and both loads at the grid's first entry, and toggles A once a period of 10 ns with B and CIN held, B high and CIN low for an event that switches SUM and COUT, and both high for one that switches SUM alone. It reports the instance's internal power, which times the period is one toggle's energy, the mean of A's two edges. The check names fa_2, so where fa_2 is left out it can't run and fails.

OpenSTA weighs every internal_power group of a related pin alike when the output's function depends on that pin, whatever the group's `when`. So it reads A's power on SUM as the mean of the four side states' tables, and on COUT as the mean of the two, not the table of the state that the side inputs hold. The committed library `tests/cases/fa2_power_by_hand.lib` shows it: with distinct energies per state OpenSTA gives 0.024 and 0.018 pJ, the means, where the held states' own tables give 0.010 plus 0.008 and 0.028. For the built fa_2 the check still holds because an event that switches SUM and COUT costs about twice one that switches SUM alone, so each half written for the two-output states is close to the whole of a SUM-only state, and the means land near the held state's value. The check therefore shows that the split energy is counted once in OpenSTA's sum, and it would catch energy written to both pins, but it is no proof that OpenSTA reads the `when` of a power table (`review:opensta_power_when`).

### Figures

The table comes from the clean-clone `make full` run of commit 4ef39be on 2026-12-21, on 6 cores beside a 2-core CI run, before a unate arc's slew came from the event of the largest delay. The off-grid figures of the libraries rebuilt with that rule are in the section on the slowest event of a unate arc. The figures come from the log of the bench `own` of `sky130hd_cells` and `asap7_cells` at each corner and each library's `report.csv`. The sample configurations judged the same files and printed the same figures for their cells. Each check's figure is the worst over the cell's tables or power tables. The leakage figures, taken since with the operating points of section Decks, are in the table after the next. Slews and loads are in the library's units, ns and pF for sky130hd and ps and fF for ASAP7.

| cell | corner | off-grid worst, of the allowance | where | energy, % | off-grid transients | processes | core-s | load share |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| a221oi_1 | tt_025C_1v80 | 0.186 | cell_fall of C1 to Y at 0.595 and 0.0296 | 0.04 | 2240 | 2 | 216.8 | 0.100 |
| clkbuf_8 | tt_025C_1v80 | 0.266 | rise_transition of A to X at 1.373 and 0.102 | 0.01 | 180 | 1 | 18.9 | 0.574 |
| fa_2 | tt_025C_1v80 | 0.274 | fall_transition of CIN to SUM when A&B at 0.411 and 0.00064 | 0.02 | 3456 | 3 | 670.5 | 0.048 |
| mux2i_1 | tt_025C_1v80 | 0.185 | cell_fall of A0 to Y at 0.595 and 0.0158 | 0.04 | 1920 | 2 | 131.5 | 0.165 |
| nor3_4 | tt_025C_1v80 | 0.236 | cell_fall of C to Y at 0.937 and 0.00418 | 0.04 | 1680 | 2 | 175.3 | 0.123 |
| a221oi_1 | tt_025C_1v50 | 0.202 | cell_fall of C1 to Y at 1.373 and 0.00325 | 0.08 | 1764 | 2 | 136.1 | 0.151 |
| clkbuf_8 | tt_025C_1v50 | 0.250 | fall_transition of A to X at 0.411 and 0.00087 | 0.01 | 144 | 1 | 21.7 | 0.474 |
| fa_2 | tt_025C_1v50 | 0.211 | fall_transition of A to SUM when B&!CIN at 0.411 and 0.0154 | 0.08 | 1920 | 2 | 344.8 | 0.060 |
| mux2i_1 | tt_025C_1v50 | 0.202 | fall_transition of A0 to Y at 0.799 and 0.036 | 0.06 | 1800 | 2 | 119.0 | 0.172 |
| nor3_4 | tt_025C_1v50 | 0.216 | fall_transition of C to Y at 0.0635 and 0.0137 | 0.06 | 900 | 1 | 106.2 | 0.097 |
| XNOR2 R | tt_025C_0v70 | 0.180 | rise_transition of A to Y when B at 216 and 9.50 | 0.11 | 720 | 1 | 127.7 | 0.000 |
| XNOR2 L | tt_025C_0v70 | 0.200 | rise_transition of A to Y when !B at 92 and 2.45 | 0.08 | 720 | 1 | 119.5 | 0.000 |
| XNOR2 SL | tt_025C_0v70 | 0.208 | cell_fall of A to Y when !B at 184 and 4.90 | 0.05 | 576 | 1 | 104.4 | 0.000 |
| XNOR2 R | tt_025C_0v65 | 0.244 | cell_rise of A to Y when !B at 296 and 15.0 | 0.08 | 648 | 1 | 94.7 | 0.000 |
| XNOR2 L | tt_025C_0v65 | 0.210 | rise_transition of A to Y when !B at 92 and 2.45 | 0.10 | 648 | 1 | 102.0 | 0.000 |
| XNOR2 SL | tt_025C_0v65 | 0.194 | cell_fall of A to Y when !B at 296 and 3.74 | 0.05 | 576 | 1 | 79.3 | 0.000 |

OpenSTA's power of the two fa_2 events, at the first slew and both outputs' first load, against the second method:

| corner | event | OpenSTA, pJ a toggle | second method, pJ | error |
| --- | --- | --- | --- | --- |
| tt_025C_1v80 | A with B high and CIN low, SUM and COUT | 0.040806 | 0.040975 | 0.41 % |
| tt_025C_1v80 | A with B and CIN high, SUM alone | 0.020422 | 0.020206 | 1.07 % |
| tt_025C_1v50 | A with B high and CIN low, SUM and COUT | 0.027103 | 0.027294 | 0.70 % |
| tt_025C_1v50 | A with B and CIN high, SUM alone | 0.013528 | 0.013399 | 0.96 % |

- Every off-grid point lies within 0.28 of the allowance, so the quarter that refinement drives the centres to holds at the thirds of the intervals too, with room.
- The leakage figures below come from the bench `own` of the clean-clone `make full` run of commit a545cdf on 2026-12-22, on 6 cores, for every library that the four full configurations write. Each is the worst state of the cell against the operating point at gmin 1e-19, with that state's written value in the library's units, nW on sky130 and pW on ASAP7.

| library | corner | worst cell | worst state | written | leakage, % | every other cell within |
| --- | --- | --- | --- | --- | --- | --- |
| sky130hd | tt_025C_1v80 | a221oi_1 | !A1&!A2&!B1&!B2&!C1 | 0.0002402 | 0.062 | 0.023 % |
| sky130hd | tt_025C_1v50 | nor3_4 | !A&B&!C | 4.9835e-05 | 1.023 | 0.143 % |
| sky130hd | ss_100C_1v60 | a221oi_1, the only cell written | A1&A2&B1&B2&C1 | 0.0036672 | 0.005 | |
| sky130hd | ss_100C_1v50 | nor3_4 | !A&B&C | 0.0039337 | 0.017 | 0.007 % |
| sky130hd | ff_n40C_1v95 | nor3_4 | A&!B&!C | 0.00063596 | 0.392 | 0.0001 % |
| sky130hd | ff_n40C_1v85 | mux2i_1 | !A0&A1&!S | 1.4458e-05 | 0.715 | 0.355 % |
| sky130hdll | tt_025C_1v80 | a221oi_1 | A1&A2&B1&B2&!C1 | 4.3782e-05 | 0.114 | 0.013 % |
| sky130hdll | tt_025C_1v50 | a221oi_1 | A1&A2&B1&B2&!C1 | 5.4657e-06 | 2.979 | 0.540 % |
| sky130hdll | ss_n40C_1v44 | clkbuf_8, the only cell written | A | 2.6619e-05 | 0.245 | |
| sky130hdll | ff_100C_1v95 | nor3_4 | A&!B&C | 0.029159 | 0.003 | 0.0002 % |
| asap7 | tt_025C_0v70 | XNOR2 R | A&B | 146.43 | 0.437 | 0.018 % |
| asap7 | tt_025C_0v65 | XNOR2 R | A&B | 124.74 | 0.237 | 0.044 % |

- The worst state, the hdll a221oi_1 at tt_025C_1v50 with A1, A2, B1 and B2 high, leaks 3.6 fA, about twenty times the level under which ngspice's supply current is noise (section Decks). The written nor3_4 and a221oi_1 at tt_025C_1v50 lie within 1.2 % of direct operating points at gmin 1e-18, reltol 1e-6 and abstol 1e-17 in another deck, nor3_4 with A high and B and C low at 0.042721 pW against 0.04281 pW, and the hdll clkbuf_8 there at 0.370553 and 0.460626 pW against 0.3713 and 0.4611 pW.
- The off-grid waves took 2568 core-seconds, 42.8 core-minutes against the budget's 30, of which fa_2 at tt_025C_1v80 took 670.5. A process of the wave holds at most 1400 transients, split evenly. clkbuf_8's whole wave is 180 and 144 transients, so its model load is about half of its run, and mux2i_1's two processes at tt_025C_1v80 load for 0.17 of theirs. Both stand on `signoff/pending`.
- Before the CI run of 00ab41d we timed the off-grid wave of XNOR2 R at tt_025C_0v70 on one thread (`CELLVTSCALE_JOBS=1`): 720 transients in one process took 72.2 core-seconds, within the cell's 309 core-seconds and 5 min 22 s of wall time.

### A writer fault in the sample

The sample configuration `sky130hd_sample_target` plants one writer fault in a copy of the project. The patch `tests/faults/cout_energy_dropped.patch` drops COUT's share of each fa_2 event that switches SUM and COUT, while SUM keeps its half, so a power tool counts half of such an event. The copy writes fa_2 at tt_025C_1v50 again from the run cache in under a minute and runs the bench `own` on it. In the sign-off run of `sky130hd_sample_target` in the clean-clone CI run of commit 4ef39be on 2 cores, and in the `make full` run of that commit, the fault was caught by spec `fa2_power_sum_cout` at 50.44 %, with OpenSTA's power of the event at 0.013528 pJ a toggle against 0.027294 pJ by the second method. The energy check read 100 % on COUT's tables in the same copy.

## Timed paths, SDF and histograms

The bench `own` also times whole paths through the libraries just built, each of its configuration's own cells:

| configuration | path |
| --- | --- |
| `sky130hd_cells` | clkbuf_8, a221oi_1, nor3_4, mux2i_1 and fa_2 from A to SUM, at each corner |
| `sky130hd_sample_shipped` | clkbuf_8, mux2i_1 through A0, A1 and S in turn, clkbuf_8 |
| `sky130hd_sample_target` | clkbuf_8, three fa_2 as a ripple carry to COUT, the first from A and the next two from CIN, clkbuf_8 |
| `asap7_cells` | five XNOR2 of each flavour, their B inputs low and high in turn, at each corner |
| `asap7_sample` | five XNOR2 R |
| `sky130hd_corners` | the hd path of `sky130hd_cells`, at each corner |
| `sky130hdll_cells` | the hdll clkbuf_8, a221oi_1, nor3_4 and mux2i_1, at each corner |
| `sky130hdll_sample` | five hdll clkbuf_8 |

The paths name their cells, so a cell left out of the build makes the check fail rather than shortening the path.

- **Side inputs.** Each stage's other inputs are held by `set_case_analysis` in OpenSTA and tied to a rail in ngspice. Before any run the levels are checked against the cell's function, and a level that blocks the path fails. A unate arc's tables take its slowest side state, so the hd path holds a221oi_1 with A2 and B1 high and B2 and C1 low, and mux2i_1 with A1 high and S low. With B1 and A1 low instead, the falling input's arrival read 10.4 % long at tt_025C_1v80. fa_2 is held with B high and CIN low, the state where A switches SUM and COUT, and COUT drives the end load as SUM does. In the ripple carry each fa_2 after the first is held with A high and B low, and each SUM is left open. The sample's mux2i_1 on S is held with A0 high and A1 low, where Y follows S, a state of the non-unate arc that is written with `when`.
- **Wires.** Between each pair of cells the project writes a wire into the SPEF under `build/paths/`, one resistor with half its capacitance at each end. The values are the signal wire RC of each platform's `setRC.tcl` in the flow: a 20 um met1 route for sky130hd at 0.893 ohm and 0.172 fF per um, 17.9 ohm and 3.45 fF, and a 5 um route for ASAP7 at 32.3 ohm and 0.173 fF per um, 162 ohm and 0.87 fF.
- **Drive and load.** The input port has a slew of 0.1 ns on sky130hd and 20 ps on ASAP7, and each end output a load of 10 fF and 2 fF.
- **OpenSTA.** `sta/path.tcl` reads the path's libraries, the Verilog and the SPEF, and reports the arrival at the end for a rising and for a falling input. It writes the path's SDF, and a second session reads that SDF in place of the SPEF and reports again. A warning or error in either log fails the check.
- **ngspice.** The same cells, the netlists that the libraries were built from, run with the same wires, a straight ramp of the same slew, the same loads and the side inputs at the rails. The arrival is the time from the input's 50 % to the end's 50 %.

The figures are the worst error of OpenSTA's arrival against ngspice over both edges, bounded at 10 %, and the worst difference of the SDF session's arrival from the first, bounded at 1 %.

After each cell configuration's sign-off, `cellvtscale histograms --configuration NAME` draws the relative error of the written delays and slews against the kit's tables at the shipped corner, from the run's `models/reference.CORNER.csv`, one PNG a cell under `build/histograms/NAME/CORNER/`, and prints the median and 90th percentile per cell.

In the clean-clone `make full` run of commit 3dab350 on 2026-12-21, on 6 cores beside a 2-core CI run, every path of every configuration held. The `asap7_sample` path is the R chain of `asap7_cells` and read the same.

| path | corner | input | OpenSTA, ps | ngspice, ps | error | with the SDF |
| --- | --- | --- | --- | --- | --- | --- |
| hd | tt_025C_1v80 | rise | 1203.36 | 1219.09 | 1.29 % | 0.0002 % |
| hd | tt_025C_1v80 | fall | 1545.40 | 1536.09 | 0.61 % | 0.0000 % |
| hd | tt_025C_1v50 | rise | 1819.44 | 1863.57 | 2.37 % | 0.0000 % |
| hd | tt_025C_1v50 | fall | 2497.60 | 2470.35 | 1.10 % | 0.0000 % |
| hd_mux | tt_025C_1v80 | rise | 869.53 | 875.65 | 0.70 % | 0.0001 % |
| hd_mux | tt_025C_1v80 | fall | 793.11 | 785.53 | 0.97 % | 0.0000 % |
| hd_carry | tt_025C_1v50 | rise | 1288.87 | 1319.85 | 2.35 % | 0.0000 % |
| hd_carry | tt_025C_1v50 | fall | 2270.25 | 2208.68 | 2.79 % | 0.0000 % |
| XNOR2 R | tt_025C_0v70 | rise | 114.94 | 110.53 | 3.99 % | 0 |
| XNOR2 R | tt_025C_0v70 | fall | 118.79 | 114.27 | 3.96 % | 0 |
| XNOR2 L | tt_025C_0v70 | rise | 88.56 | 85.13 | 4.03 % | 0 |
| XNOR2 L | tt_025C_0v70 | fall | 92.75 | 89.09 | 4.11 % | 0 |
| XNOR2 SL | tt_025C_0v70 | rise | 73.15 | 70.24 | 4.15 % | 0 |
| XNOR2 SL | tt_025C_0v70 | fall | 77.52 | 74.28 | 4.36 % | 0 |
| XNOR2 R | tt_025C_0v65 | rise | 131.19 | 126.29 | 3.88 % | 0 |
| XNOR2 R | tt_025C_0v65 | fall | 135.33 | 130.34 | 3.84 % | 0 |
| XNOR2 L | tt_025C_0v65 | rise | 97.51 | 93.80 | 3.95 % | 0 |
| XNOR2 L | tt_025C_0v65 | fall | 101.86 | 97.96 | 3.97 % | 0 |
| XNOR2 SL | tt_025C_0v65 | rise | 78.28 | 75.21 | 4.08 % | 0 |
| XNOR2 SL | tt_025C_0v65 | fall | 82.76 | 79.38 | 4.25 % | 0 |

In the `make full` run of 4ef39be, before a unate arc's slew came from the event of the largest delay, hd_mux read its falling input 3.14 % long and the hd path 1.02 % at tt_025C_1v80. With the slew of that event they read 0.97 and 0.61 %, so most of hd_mux's gap was the slew of mux2i_1's faster state. hd_carry's falling input still reads 2.79 % long at tt_025C_1v50, against 1.10 % on the hd path, and we have not traced that difference. OpenSTA reads every XNOR2 chain about 4 % long, on both edges and in every flavour. Each wire of the chains carries 162 ohm against the hd path's 17.9 ohm, and we have not split the 4 % between the wires' delay and the cells'.

The same run's `models/reference.CORNER.csv` of `sky130hd_cells` and `asap7_cells` give these absolute errors against the kit's tables at the shipped corners, per cell, as `cellvtscale histograms` computes them. The samples' files give the same figures for their cells.

| cell | corner | delay entries | delay median | delay 90th percentile | slew median | slew 90th percentile |
| --- | --- | --- | --- | --- | --- | --- |
| a221oi_1 | tt_025C_1v80 | 1870 | 7.21 % | 11.36 % | 6.12 % | 11.11 % |
| clkbuf_8 | tt_025C_1v80 | 220 | 3.75 % | 12.43 % | 8.44 % | 19.54 % |
| fa_2 | tt_025C_1v80 | 3960 | 2.38 % | 16.37 % | 2.79 % | 9.85 % |
| mux2i_1 | tt_025C_1v80 | 1496 | 5.11 % | 10.66 % | 4.75 % | 8.73 % |
| nor3_4 | tt_025C_1v80 | 1890 | 6.68 % | 12.67 % | 8.93 % | 13.52 % |
| XNOR2 R | tt_025C_0v70 | 880 | 3.90 % | 9.12 % | 2.75 % | 4.60 % |
| XNOR2 L | tt_025C_0v70 | 880 | 3.66 % | 9.75 % | 2.01 % | 3.31 % |
| XNOR2 SL | tt_025C_0v70 | 720 | 3.24 % | 9.41 % | 1.65 % | 3.86 % |

## Mapping

The bench `own` also maps small designs onto the libraries just built with Yosys, through `synth/map.tcl`. Each cell configuration names its designs and the written cells that each must use:

| configuration | design | cells |
| --- | --- | --- |
| `sky130hd_cells` | `synth/aoi_nor_mux.v`, an AOI221, a three-input NOR and an inverting mux | a221oi_1, nor3_4, mux2i_1 |
| `sky130hd_cells`, `sky130hd_sample_target` | `synth/ripple_adder.v`, a four-bit ripple adder with carry in and out | fa_2 |
| `sky130hd_cells`, both hd samples | `synth/clock_fanout.v`, one input driving four outputs | clkbuf_8 |
| `sky130hd_sample_shipped` | `synth/inverting_mux_tree.v`, an eight-to-one tree of seven inverting muxes | mux2i_1 |
| `asap7_cells`, `asap7_sample` | `synth/parity.v`, a five-input parity tree, once a flavour | XNOR2x1 of the flavour |

The script reads every written library with `read_liberty -lib`, runs `synth -noabc` and maps with `abc -liberty`. For the adder, `extract_fa` finds the full adders first and `synth/full_adder_map.v` puts each onto fa_2, since ABC leaves two-output cells out of its library. The adder is written as a ripple of sum and majority equations, because Yosys turns `a + b + cin` into a lookahead carry where `extract_fa` found three of the four full adders. For the fan-out, `insbuf` puts the buffer cell on each output port that another port drives, after ABC, which removes buffers. A fan-out through ABC alone comes out with no cell at all. The script then checks the hierarchy, so a cell that Yosys doesn't know fails, and writes the cells used. The figure is the number of cells in the netlist that are none of the written ones, bounded at zero. A netlist that leaves out a cell that its design names, and a warning or error anywhere in the Yosys log, fail the bench, and the bench prints the written cells used beside the figure.

ABC can't map onto the written libraries alone, for two reasons that probes on the libraries of the CI run of a9bf564 showed:

- Its `read_lib` refuses a file of fewer than three function classes ("Library with only 1 cell classes cannot be used"), and each written library holds one cell. Yosys merges several `-liberty` files by reading them into ABC in turn, so the same refusal stops the merge.
- Its mappers need an inverter, a buffer and a two-input NAND or AND. On one file of the five hd cells `&nf` died on a signal, and `map` printed "Could not match both phases of AIG node". Neither library's specification holds those cells.

So each mapping writes one Liberty under `build/mapping/CONFIGURATION/CORNER/NAME/` that holds the named cells, each with its templates renamed after it, and the three cells of `synth/mapping_aids.lib`: an inverter, a buffer and a NAND2 of area 1000 with no timing. The cells must share one header. ABC takes a written cell wherever one fits, and Yosys knows only the written cells, so a netlist that uses an aid fails the hierarchy check. ABC reads the file with `read_lib -s`, which leaves fa_2 out of its library, since it warns on two-output cells. `synth/map.abc` is Yosys's default script for `-liberty` without `scorr` and `dretime`, which warn on a combinational design. This file is an input of the mapping only, and OpenSTA does not read it.

In the clean-clone `make full` run of commit 4ef39be on 2026-12-21, on 6 cores beside a 2-core CI run, every mapping of every configuration used its named written cells alone, with no warning in any Yosys log:

| configuration | mapping | corners | cells used |
| --- | --- | --- | --- |
| `sky130hd_cells` | aoi_nor_mux | tt_025C_1v80, tt_025C_1v50 | one each of a221oi_1, nor3_4 and mux2i_1 |
| `sky130hd_cells` | ripple_adder | tt_025C_1v80, tt_025C_1v50 | four fa_2 |
| `sky130hd_cells` | clock_fanout | tt_025C_1v80, tt_025C_1v50 | four clkbuf_8 |
| `sky130hd_sample_shipped` | inverting_mux_tree | tt_025C_1v80 | seven mux2i_1 |
| `sky130hd_sample_shipped` | clock_fanout | tt_025C_1v80 | four clkbuf_8 |
| `sky130hd_sample_target` | ripple_adder | tt_025C_1v50 | four fa_2 |
| `sky130hd_sample_target` | clock_fanout | tt_025C_1v50 | four clkbuf_8 |
| `asap7_cells` | parity_R | tt_025C_0v70, tt_025C_0v65 | four XNOR2x1_ASAP7_75t_R |
| `asap7_cells` | parity_L | tt_025C_0v70, tt_025C_0v65 | four XNOR2x1_ASAP7_75t_L |
| `asap7_cells` | parity_SL | tt_025C_0v70, tt_025C_0v65 | four XNOR2x1_ASAP7_75t_SL |
| `asap7_sample` | parity_R | tt_025C_0v70 | four XNOR2x1_ASAP7_75t_R |

Before the adder and the fan-out, in the CI run of abbfb93, the hd mapping read fa_2 and clkbuf_8 and used neither.

## SS and FF corners

`sky130hd_corners` holds the five hd cells at two shipped corners, ss_100C_1v60 and ff_n40C_1v95, where the kit's tables judge ours, and at the targets ss_100C_1v50 and ff_n40C_1v85. Each corner simulates the kit's ss or ff section at its own temperature and supply, with the header and starting grid of the shipped corner that the section on the design names. The own bench runs at each corner as at tt, and the configuration adds the bounds of OpenSTA's fa_2 power to its locked limits. Only `make full` runs it. The figures below come from the clean-clone `make full` run of commit 0aa37d0 on 2026-12-21, on 6 cores beside a 2-core CI run, and its rerun of 705da7f from that run's cache with the cells that miss left out.

### The kit's tables at ss and ff

At both shipped corners our tables lie away from the kit's, in opposite senses, while signoff's arcs check passed every table against its own ngspice runs (1087 items in the run of 0aa37d0). The medians below take each cell's delays and slews together, as signoff's reference check does per corner, and the table means are the mean signed error of each table against the kit's.

| cell | ss_100C_1v60 median | mean of cell_rise, cell_fall | ff_n40C_1v95 median | mean of cell_rise, cell_fall | tt_025C_1v80 delay median, slew median |
| --- | --- | --- | --- | --- | --- |
| a221oi_1 | 5.59 % | +0.4 %, -22.6 % | 24.20 % | +36.3 %, +127.5 % | 7.21 %, 6.12 % |
| clkbuf_8 | 13.84 % | -18.2 %, -7.9 % | 6.66 % | +5.1 %, +6.9 % | 3.75 %, 8.44 % |
| fa_2 | 15.85 % | -11.8 %, -21.7 % | 17.27 % | +23.4 %, +20.9 % | 2.38 %, 2.79 % |
| mux2i_1 | 11.48 % | -6.5 %, -21.0 % | 16.84 % | +23.6 %, +124.5 % | 5.11 %, 4.75 % |
| nor3_4 | 17.38 % | -14.0 %, -24.4 % | 3.81 % | -1.9 %, +142.2 % | 6.68 %, 8.93 % |

Against the kit's tables our ss libraries are fast and our ff libraries slow. On a221oi_1's A1 to Y fall at ff_n40C_1v95 ours are 12 to 16 % slower at every slew and load of the kit's grid. The means of the fall delays at ff pass 100 % because the kit's falls at the largest slews and smallest loads are a few picoseconds. A probe of clkbuf_8 alone, built with the same code at tt_100C_1v80 and ss_n40C_1v60, gave a median of 5.42 % at tt and 13.53 % at ss, so the gap comes with the process section, not with the temperature. The kit does not say how its Liberty was made, and its ss and ff tables do not follow its own ss and ff models as shipped here.

Each cell whose median passes 10 % is left out at that corner by a row `sky130hd_corners:liberty:CELL/CORNER/present`, four at ss_100C_1v60 and three at ff_n40C_1v95. The remaining cells pass the reference check at both corners. fa_2 is among those left out at both, so the own bench can't run OpenSTA's power check there and stops, and the configuration fails its spec rows at the two shipped corners. The two targets pass every own check. `sky130hd_sample_slow`, clkbuf_8 alone at ss_100C_1v60, misses its kit median at 13.84 % and stays out of CI (`release:sky130hd_sample_slow`).

### Grids, cost and own checks

The build of the four new corners took 20472 core-seconds, 341 core-minutes, against 6119 for the two tt corners in the same run, each library's row of `report.csv` with its off-grid wave. Slews and loads are in ns and pF.

| cell | corner | grid | passes | transients | core-s | off-grid transients | off-grid core-s | off-grid worst, of the allowance |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| a221oi_1 | ss_100C_1v60 | 19 by 14 | 4 | 9650 | 910.2 | 3744 | 272.2 | 0.214 |
| clkbuf_8 | ss_100C_1v60 | 13 by 11 | 3 | 632 | 66.2 | 240 | 22.1 | 0.220 |
| fa_2 | ss_100C_1v60 | 14 by 13 | 4 | 9744 | 1732.6 | 3744 | 708.3 | 0.399 |
| mux2i_1 | ss_100C_1v60 | 17 by 14 | 4 | 6360 | 388.0 | 2496 | 159.7 | 0.341 |
| nor3_4 | ss_100C_1v60 | 23 by 18 | 5 | 5628 | 478.8 | 2244 | 234.1 | 0.193 |
| a221oi_1 | ss_100C_1v50 | 17 by 13 | 4 | 7874 | 811.7 | 3072 | 252.5 | 0.258 |
| clkbuf_8 | ss_100C_1v50 | 15 by 11 | 3 | 726 | 65.3 | 280 | 20.2 | 0.176 |
| fa_2 | ss_100C_1v50 | 13 by 14 | 3 | 9456 | 1821.8 | 3744 | 665.8 | 0.541 |
| mux2i_1 | ss_100C_1v50 | 16 by 14 | 4 | 5976 | 402.7 | 2340 | 208.6 | 0.220 |
| nor3_4 | ss_100C_1v50 | 20 by 14 | 5 | 3762 | 346.5 | 1482 | 129.9 | 0.254 |
| a221oi_1 | ff_n40C_1v95 | 20 by 16 | 4 | 13092 | 1110.9 | 5130 | 514.7 | 0.236 |
| clkbuf_8 | ff_n40C_1v95 | 14 by 13 | 3 | 794 | 76.0 | 312 | 23.6 | 0.320 |
| fa_2 | ff_n40C_1v95 | 12 by 15 | 3 | 9456 | 1890.8 | 3696 | 759.4 | 0.361 |
| mux2i_1 | ff_n40C_1v95 | 19 by 16 | 4 | 8172 | 555.4 | 3240 | 249.8 | 0.194 |
| nor3_4 | ff_n40C_1v95 | 22 by 19 | 5 | 5784 | 544.5 | 2268 | 244.7 | 0.258 |
| a221oi_1 | ff_n40C_1v85 | 18 by 16 | 4 | 9296 | 810.5 | 3570 | 295.0 | 0.208 |
| clkbuf_8 | ff_n40C_1v85 | 14 by 11 | 3 | 674 | 70.2 | 260 | 22.9 | 0.309 |
| fa_2 | ff_n40C_1v85 | 13 by 13 | 3 | 8928 | 1587.9 | 3456 | 607.1 | 0.277 |
| mux2i_1 | ff_n40C_1v85 | 18 by 14 | 4 | 6696 | 442.9 | 2652 | 253.5 | 0.240 |
| nor3_4 | ff_n40C_1v85 | 21 by 19 | 5 | 5580 | 489.2 | 2160 | 224.8 | 0.258 |

The transients and core-seconds exclude the off-grid wave. The grids grow past tt's, and refinement took three to five passes where tt took three or four. The shipped ss grid reaches 5 ns of input slew against 1.5 ns at tt and ff. fa_2 at ss_100C_1v50 has the largest off-grid figure of any hd library, 0.541, on the fall transition of CIN to COUT at 0.716 ns and 0.105 pF.

Own checks at the two targets, the worst over the five cells:

| corner | off-grid worst | energy | fa_2 power, SUM and COUT, SUM alone | hd path, rise and fall input | with the SDF | mapping |
| --- | --- | --- | --- | --- | --- | --- |
| ss_100C_1v50 | 0.541 (fa_2) | 0.11 % | 0.60 %, 0.63 % | 2.15 %, 1.20 % | 0.0000 % | 11 cells, none unmapped |
| ff_n40C_1v85 | 0.309 (clkbuf_8) | 0.04 % | 0.49 %, 1.43 % | 1.01 %, 0.22 % | 0.0002 % | 11 cells, none unmapped |

OpenSTA read the hd path at 2.265 ns rising and 2.911 ns falling at ss_100C_1v50 against ngspice's 2.314 and 2.876 ns, and at 0.918 and 1.250 ns at ff_n40C_1v85 against 0.928 and 1.247 ns.

### Leakage of a floating node

At -40 C the internal nodes of an off stack or an off tristate float on femtoamperes. With ngspice's default vntol the operating point of such a state does not converge, and ngspice's transient fallback leaves the node where 10 us of its transient take it, so the leakage runs take vntol 3 mV with the fallback off (section Decks). mux2i_1 with A1 high and A0 and S low reads 8.65 fA at gmin 1e-18 and 8.59 fA at 1e-19 at ff_n40C_1v95 in a leakage deck of the template at commit 71dd451, and 7.81 and 7.76 fA at ff_n40C_1v85. mux2i_1 is left out at ff_n40C_1v95 for its kit median, and its library at ff_n40C_1v85 passes the leakage check at 0.72 % (the table of section Figures).

## hdll twins

`sky130hdll_cells` holds the sky130_fd_sc_hdll twins of four hd cells. The kit ships no hdll full adder, so fa_2 has no twin, and the hdll path is the hd path without it: clkbuf_8, a221oi_1, nor3_4 and mux2i_1. The kit gives hdll Liberty at tt_025C_1v80, ss_n40C_1v44 and ff_100C_1v95 only, one gzipped file each, and the target is hd's tt_025C_1v50 with the header of tt_025C_1v80. `sky130hdll_sample`, the hdll clkbuf_8 at tt_025C_1v80, is in CI's fixed sample, so the hdll kit entry, its gzipped header and its extraction run on every landing.

- **Views.** The kit entry names the gzipped Liberty of each shipped corner and the merged LEF, and `signoff extract` writes the netlists from the hdll layout. The extracted twins have the hd ports, device counts and capacitor counts. Their p devices are 0.18 um long against hd's 0.15 um, and each cell is one site of 0.46 um wider.
- **Slew derate.** Every hdll header gives `slew_derate_from_library : 0.75` on 20 and 80 % thresholds, so a table slew is the time between the thresholds over 0.75, about a 10 to 90 % time. The decks drive a table slew S with a full ramp of 0.75 S / 0.6 and write each measured 20 to 80 % time over 0.75, and the written header keeps the derate. hd and ASAP7 give a derate of 1, and a derate outside 0 to 1 stops the build.

The figures come from the clean-clone `make full CONFIGURATIONS="sky130hdll_cells sky130hdll_sample"` run of commit c2073b6 on 2026-12-21, on 6 cores beside a 2-core CI run, and its rerun of c3a00ea from that run's cache. The build of the sixteen libraries, with their extraction and the timed model loads, took 105.0 core-minutes in 1229 s. The rerun from the cache rewrote every `report.csv` without the CPU times, so the cost of each library was not kept.

| corner | kit median, the four twins | left out for their medians | off-grid worst | energy | hdll path, rise and fall input |
| --- | --- | --- | --- | --- | --- |
| tt_025C_1v80 | 7.00 % | none | 0.240 | 0.11 % | 0.31 %, 0.76 % |
| tt_025C_1v50 | not shipped | none | 0.219 | 0.15 % | 1.42 %, 1.44 % |
| ss_n40C_1v44 | 15.16 % | a221oi_1 17.67 %, mux2i_1 15.82 %, nor3_4 10.59 % | | | |
| ff_100C_1v95 | 13.48 % | a221oi_1 16.50 %, mux2i_1 14.52 % | | | |

The per-cell medians at tt_025C_1v80 are 5.00 % (clkbuf_8), 5.81 % (mux2i_1), 7.52 % (a221oi_1) and 7.85 % (nor3_4). At ss_n40C_1v44 and ff_100C_1v95 the twins miss as the hd cells do at ss and ff, fast at ss on the falls and slow at ff, and the cells that miss are left out there with rows `sky130hdll_cells:liberty:CELL/CORNER/present`. The path then can't be timed at those two corners, and the own bench stops there, so the configuration fails its spec rows at them. The kept clkbuf_8 and nor3_4 pass the reference check at both. `sky130hdll_sample` signed off with SIGNOFF PASS, its kit median 5.00 % and its five-buffer path within 2.91 %.

### Twins against hd at tt_025C_1v50

Delay and slew of each twin beside its hd cell, at three points of equal 20 to 80 % input time and equal load, read from the written tables of the runs of 0aa37d0 (hd) and c2073b6 (hdll). The hdll slews are converted to 20 to 80 % times with the derate, and the input times of 0.05, 0.2 and 0.6 ns are table slews of 0.067, 0.267 and 0.8 ns there. Each pair is hd, hdll in ps.

| cell | arc | input time (ns), load (pF) | cell_rise | cell_fall | rise, 20 to 80 % | fall, 20 to 80 % |
| --- | --- | --- | --- | --- | --- | --- |
| clkbuf_8 | A to X | 0.05, 0.002 | 135.1, 151.6 | 182.5, 221.4 | 31.4, 34.8 | 33.0, 37.2 |
| clkbuf_8 | A to X | 0.2, 0.01 | 218.4, 237.3 | 276.6, 320.2 | 46.6, 52.2 | 42.4, 46.9 |
| clkbuf_8 | A to X | 0.6, 0.02 | 382.8, 410.3 | 504.4, 562.9 | 73.1, 79.8 | 57.3, 58.8 |
| a221oi_1 | A1 to Y | 0.05, 0.002 | 404.4, 499.6 | 84.2, 86.5 | 312.5, 379.3 | 73.6, 75.9 |
| a221oi_1 | A1 to Y | 0.2, 0.01 | 786.4, 946.0 | 214.1, 216.9 | 713.0, 850.0 | 154.7, 157.6 |
| a221oi_1 | A1 to Y | 0.6, 0.02 | 1352.1, 1601.1 | 460.3, 464.1 | 1212.0, 1435.9 | 292.6, 293.0 |
| nor3_4 | A to Y | 0.05, 0.002 | 215.8, 264.0 | 41.6, 42.0 | 138.6, 164.4 | 21.4, 21.5 |
| nor3_4 | A to Y | 0.2, 0.01 | 368.8, 436.5 | 110.1, 111.0 | 238.8, 282.3 | 56.6, 56.3 |
| nor3_4 | A to Y | 0.6, 0.02 | 645.3, 745.1 | 234.0, 236.2 | 367.0, 429.4 | 131.2, 130.2 |
| mux2i_1 | A0 to Y | 0.05, 0.002 | 178.2, 213.3 | 66.5, 67.7 | 159.4, 185.8 | 45.4, 45.9 |
| mux2i_1 | A0 to Y | 0.2, 0.01 | 447.1, 524.2 | 190.8, 192.4 | 421.5, 491.1 | 128.5, 128.3 |
| mux2i_1 | A0 to Y | 0.6, 0.02 | 886.8, 1022.6 | 428.4, 431.3 | 747.6, 870.8 | 273.9, 272.3 |

The mean leakage over the states is the `cell_leakage_power` of the libraries of the clean-clone `make full` run of a545cdf.

| cell | area, hd and hdll (um2) | mean leakage over the states, hd and hdll (pW) |
| --- | --- | --- |
| clkbuf_8 | 13.76, 15.01 | 1.289, 0.416 |
| a221oi_1 | 8.76, 10.01 | 0.199, 0.108 |
| nor3_4 | 16.27, 17.52 | 0.650, 0.295 |
| mux2i_1 | 10.01, 11.26 | 0.440, 0.220 |

On the three inverting twins the longer p devices make the rising output 15 to 24 % slower and its slew 16 to 21 % longer, while the falling delay and slew stay within 3.2 % of hd's. clkbuf_8's falling output waits on a rising first stage, so both of its edges are slower, the rise by 7 to 12 % and the fall by 12 to 21 %. The twins leak a third to a little over half as much, and the extra site adds 1.25 um2 to each cell.

## ASAP7 XNOR2

XNOR2x1 is non-unate on both inputs, so it has four events, A and B each with the other input high and low, and each arc is written once per side state with `when`, `sdf_cond` and its sense within that state: positive with the other input high, negative with it low. Every event runs the full grid.

- **Netlist.** The kit's `.sp` writes each FinFET the CDL way, `M` with a width. ngspice 45 runs the OSDI BSIM-CMG model only on an `N` line and refuses `W` there as an unknown parameter, so each MOSFET takes the letter N and drops its width, keeping L and nfin. The extraction's resistors of 10 micro-ohms are raised to 0.05 ohm, as the sign-off's own runs raise them, and the layout annotations after `$` are dropped. The converted subcircuits go to `build/asap7/netlists/CELL.spice`.
- **Header.** The TT NLDM library of each flavour (`SIMPLE_RVT`, `_LVT` and `_SLVT`) ships gzipped and is read as it is. Its units are ps, fF, pW and mA, its slew thresholds 10 % and 90 %, and its operating conditions carry no `tree_type`, so none is written. The shipped `normalized_driver_waveform` is not copied, since our decks drive a straight ramp, which is also what the sign-off assumes for a library that gives none.
- **Area and pins.** The area comes from the flavour's LEF in the ASAP7 platform, and the pg pins VDD and VSS from the shipped cell.

### One row on one thread

Before the first build we ran one slew row of each flavour at tt_025C_0v70 on one thread (`CELLVTSCALE_JOBS=1`), the build's own deck in one ngspice process after its probe: the slew of 40 ps at the seven shipped loads from 0.72 to 46.08 fF, four events and both edges, 56 transients.

| flavour | row, core-s | a transient, core-s | probe of 40 transients, core-s | model load, s |
| --- | --- | --- | --- | --- |
| R | 7.55 | 0.135 | 4.43 | 0.026 |
| L | 7.19 | 0.128 | 4.01 | 0.020 |
| SL | 7.29 | 0.130 | 4.71 | 0.014 |

BSIM-CMG loads through OSDI in a few hundredths of a second, so the load share is nil and a process may be of any size. A transient of XNOR2 costs more than one of most hd cells after their load. Its netlist holds about 200 resistors and 150 capacitors, whose share of the cost we have not timed apart.

### Grids, cost and the kit median

The table comes from `build/lib/asap7/CORNER/report.csv` of the clean-clone `make full` run of commit 4ef39be on 2026-12-21, on 6 cores beside a 2-core CI run, where the six libraries were built in one pool with the ten hd libraries beside the device configurations. As in the section on cost, its transients and core-seconds are those of the grid passes, the report's less the off-grid wave. The grid starts from the shipped template, seven slews from 5 to 320 ps and seven loads from 0.72 to 46.08 fF.

| flavour | corner | grid | passes | transients | core-s | core-s a transient | worst centre, of the quarter |
| --- | --- | --- | --- | --- | --- | --- | --- |
| R | tt_025C_0v70 | 10 by 11 | 3 | 1976 | 330.3 | 0.167 | 0.781 |
| L | tt_025C_0v70 | 10 by 11 | 3 | 1880 | 286.3 | 0.152 | 0.842 |
| SL | tt_025C_0v70 | 9 by 10 | 3 | 1544 | 269.2 | 0.174 | 0.981 |
| R | tt_025C_0v65 | 10 by 10 | 3 | 1776 | 282.9 | 0.159 | 0.878 |
| L | tt_025C_0v65 | 10 by 10 | 3 | 1728 | 284.1 | 0.164 | 0.862 |
| SL | tt_025C_0v65 | 9 by 10 | 3 | 1512 | 262.2 | 0.173 | 0.931 |

The six libraries' grid passes took 1715 core-seconds, 28.6 core-minutes against the budget's 30, and 2343 core-seconds, 39.0 core-minutes, with their off-grid waves. The grids, passes and transients are those of the CI run of 9cdf7f0, where the grid passes took 1329 core-seconds, and each library's core-seconds are 21 to 40 % higher here. In the `make full` run `signoff run signoff/asap7_cells.toml` passed logic, liberty, arcs (231 items, the worst 0.21 of the allowance, the L slew from A to Y with B low at tt_025C_0v65) and reference. The kit median at tt_025C_0v70 was 2.68 % of the 25 % allowed for a plain netlist. The shipped R, L and SL tables differ in speed, so we give each flavour's median apart, taken over the delay and slew entries of its cell in the run's `models/reference.tt_025C_0v70.csv` as the relative error against the kit's table:

| flavour | entries | median error against the kit |
| --- | --- | --- |
| R | 1760 | 3.21 % |
| L | 1760 | 2.55 % |
| SL | 1440 | 2.29 % |

The kit ships no table at 0.65 V, so `reference` compares tt_025C_0v70 alone.
