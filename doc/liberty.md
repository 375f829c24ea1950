# Liberty notes: the sky130 hd cells

## Design

We write NLDM Liberty for five sky130 hd cells, a221oi_1, mux2i_1, fa_2, nor3_4 and clkbuf_8, at tt_025C_1v80, where the kit's own tables give the reference, and at tt_025C_1v50, a supply between the shipped 1.44 V and 1.56 V corners that no shipped corner has. Each cell at each corner is its own small library, written to `build/lib/CORNER/CELL.lib`.

    make liberty                                         # extracts, then builds all ten libraries
    cellvtscale liberty --library sky130hd --corner tt_025C_1v50 --cell sky130_fd_sc_hd__nor3_4

The characteriser simulates the netlist that `signoff extract signoff/sky130hd_cells.toml` writes, Magic's C extraction of the kit's layout, with the models of `libs.tech/combined`. This is the netlist that `signoff` simulates again, so the two differ only by their decks.

- **Header.** The shipped tt_025C_1v80 header is read with liberty-parser. Units (ns, pF, nW, mA), thresholds (50 % delay, 20 % and 80 % slew), the slew derate and the voltage map are kept, and the operating conditions are renamed for the corner with its supply and temperature. A comment names the command that wrote the file. A temperature outside -40 to 125 C is accepted and marks the library extrapolated, in an `extrapolated` attribute of the header and in the report.
- **Cells.** Functions and pin directions come from the shipped Liberty's function attributes, the area from the kit's LEF, and timing_sense from the function. Each input pin has `related_power_pin` and `related_ground_pin`, and the cell keeps the pg pins VPWR, VGND, VPB and VNB.
- **Arcs.** An event is an input edge at one side state, with the outputs that it switches. A non-unate pin (fa_2's inputs to SUM, mux2i_1's S) gets one timing group per side state, with `when`, `sdf_cond` and the sense within that state. A unate pin with several side states (a221oi_1, mux2i_1's data inputs, fa_2's inputs to COUT) gets one group, which at each grid point takes the slowest of its events. Its events are first run at the grid's four corners and its centre, and only events that are slowest at one of those points for one edge get the full grid.
- **Tables.** cell_rise, cell_fall, rise_transition and fall_transition per arc, rise_power and fall_power per arc in an internal_power group, leakage_power per input state with `when`, and rise and fall capacitance per input pin.

## Decks

The deck template is `cellvtscale/templates/liberty_cell.sp.j2`. A row of a table holds one copy of the cell per load, for every event of the process, all driven by one straight ramp. Each row runs two transients, one with the input rising and one with it falling, and each starts from the operating point before its ramp. Each copy has its own supply source, an ammeter on its driven input and one on each load, so the copies' energies and charges stay apart. `.measure` takes each delay, slew, charge and settled level, and the row's loads and the ramp are set with `alter` between transients.

- The ramp's time between the slew thresholds is the slew, so the full ramp is the slew over 0.6.
- Each run lasts eight times the slowest delay plus slew of the probe past the ramp, and every output must lie within 1 % of its rail at the end. A row that has not settled stops the build.
- Power runs use reltol 1e-4, with `trtol=3`, Gear integration and a charge tolerance of 1e-16 C. Against a run at `trtol=1` and 1e-17 C, delays, slews and supply charges of one a221oi_1 chunk moved by 0.18 % at most, and the chunk took 28 s against 44 s, the two run side by side on a loaded machine.
- Leakage is taken at gmin 1e-15. The transients keep ngspice's default gmin of 1e-12, which the sign-off's own runs use, because the operating point of stacked nodes before each edge moves with it.
- The events of a pass are split over ngspice processes of at most 24 arc copies and 12 rows each, and the probe's first process also holds one copy per input state for leakage. A transient's steps are set by every copy's edges, so its cost per copy grows with the copies beside it. Rows split over processes give the same figures, since each transient starts from its own operating point; the committed clkbuf_8 samples came out byte for byte the same.
- Cells run side by side and share the pool's processes, which go to the cells with most arc copies first (fa_2, then a221oi_1), so that the largest cell does not end the build alone.

We first ran both edges in one transient. The second edge then started from whatever charge the first had left on stacked nodes, and in the sign-off run of that build nor3_4's rise from A at tt_025C_1v50 came out 3.4 % faster than the sign-off's own run at the same point. With one run an edge at gmin 1e-15, nor3_4's rise from A at tt_025C_1v80, 0.122 ns and 8.8 fF came out 1.2 % slower than a plain run of the edge at the default gmin, and with the default it agrees within 0.1 %.

ngspice's default charge tolerance, 1e-14 C, is ten times the charge of an output node at the smallest load, so the step control never watched those nodes. In our first builds the slews of a221oi_1 at 0.5 fF moved by up to 3 % with the other copies in the run, and refinement chased that scatter to 22 slews. At 1e-16 C the slews come within 0.1 % of a run with an eight times finer step.

We use Gear because the trapezoidal rule rang in the quiet part of each window. Its supply current read a few microamps 18 ns after an edge, where the settled cell leaks picoamps, and in our first build the internal energy of clkbuf_8 at 0.01 ns swung between -0.06 and 0.14 pJ from one load to the next. With Gear the same row is smooth.

## Energy

The energy of an event in the run of one edge is the charge from the copy's supply, less the charge into the loads where the supply charges them, less the static current times the run, times VDD. The loads' share is subtracted as measured in the same run, not as a nominal CV^2. The static current is the mean of the two states' currents, each read before the ramp of the run that starts in it. Late in a run the supply still carries a slow tail, up to hundreds of times the static current, so a reading there would take real switching energy out.

An input edge of fa_2 that switches SUM and COUT is one event. Its internal energy, with both loads' shares out, is split evenly over the SUM and COUT arcs of that side state, so a power tool that adds both pins counts it once. States where SUM switches alone keep their whole energy on SUM.

Where every side state of a unate arc ran the full grid, as for fa_2's COUT and mux2i_1's data inputs, the arc's internal_power is written once per side state with `when`, so COUT's half always belongs to the event that SUM's half belongs to. Otherwise, as for a221oi_1, it takes the energy of the event that is slowest at that point for that edge.

## Grid

The grid starts from the shipped template's indices, seven slews from 0.01 to 1.5 ns and seven loads per output up to the shipped max_capacitance. After each pass we compare every delay and slew table with direct runs at the centre of every grid cell, the last intervals included. A centre that misses a quarter of 5 % or 2 ps gets a new point in the axis whose curvature predicts the larger interpolation error. The curvature comes from three neighbouring grid points, and of the two such stencils that hold an interval the flatter one counts. At most five refinement passes and sixteen new points an axis are allowed, and a cell that still misses stops the build.

The shipped grid is far from the quarter. In a build before the first Liberty commit, with both edges in one transient, nor3_4's centres at tt_025C_1v80 on the shipped grid missed by up to 8.5 quarters, 10.6 %, on the fall delay from C at 1.075 ns, which is twice the whole allowance.

Each corner's `build/lib/CORNER/report.csv` gives per cell the grid, the events on the full grid, the passes and rows, the worst centre as a share of the quarter, and the core-seconds of its ngspice runs, with those of one row of the first pass. `signoff run signoff/sky130hd_cells.toml` gives the kit median at tt_025C_1v80 and each arcs item. The closing note of each issue gives these figures with the CI run that made them.

Centres serve refinement only. The own off-grid check, at 30 % and 70 % of every interval in both axes, is not built yet and stands on `signoff/pending`. So does one weakness of judging centres alone: where the curvatures along slew and load have opposite signs they cancel at the centre, and a miss at the middle of a cell's edge goes unseen (`review:edge_midpoints`).
