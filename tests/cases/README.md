# Test cases

Inputs taken from the project's own runs, and small Liberty files written by hand.

| file | written by | holds |
| --- | --- | --- |
| sky130_tt_svt_iv_25C.csv | `cellvtscale sweep --kit sky130 --process tt --flavour svt` | the 25 C linear and diode rows of the svt sweep |
| sky130_ff_lvt_p_iv_85C.csv | `cellvtscale sweep --kit sky130 --process ff --flavour lvt` | the 85 C rows of the lvt p device, linear and at each training supply, whose current at VGS = 0 passes the constant current at every training supply |
| asap7_tt_R_iv_25C.csv | `cellvtscale sweep --kit asap7 --process tt --flavour R` | the 25 C rows of the R sweep, linear, diode and at each training supply |
| sky130_tt_svt_chain_1v62.meas | `cellvtscale fo4-point --kit sky130 --process tt --flavour svt --vdd 1.62 --temp 55`, its `chain.meas` | the deck's `meas` values of both points, point 0 at -40 C and point 1 at 55 C |
| sky130_tt_svt_chain_1v62_55C_taps.txt.gz | the same run, its `chain_p1.txt` compressed with `gzip -9 -n` | the saved taps n0 to n10 of point 1, as `wrdata` wrote them |
| sky130_tt_lvt_fo4_training.csv | the stage delays of `runs/fo4_training/sky130-tt-lvt/measured.csv` from `cellvtscale run`, summed per point with `fo4.summarize`, and a first line written by hand with the VT lines and beta of that run's lvt table | the 25 training points of lvt |
| header_unclosed_group.lib | by hand, after the opening of the shipped `sky130_fd_sc_hd__tt_025C_1v80.lib` | a library header whose operating_conditions group is left open before the first cell |
| cells_by_hand.lib | by hand | a cell named without quotes, with braces inside a string and a comment, a cell inside a comment, and an output pin without a function |
| fa2_power_by_hand.lib | by hand | a full adder named as sky130's fa_2, with timing groups on every arc and internal power of A per side state whose first table entries are chosen so that OpenSTA's reading of them can be worked by hand |
| split_arc_by_hand.lib | by hand | a mux2i_1 whose A0 arc is written per side state, when A1&!S and when !A1&!S, and whose A1 arc is one group without a state, each table's values distinct |
| inverter_by_hand.lib | by hand | an inverter whose delay and slew tables are flat, 0.1 ns rising and 0.2 ns falling, so a chain's arrival can be summed by hand |
| sky130_tt_lvt_shortcircuit_1v40.measures | `cellvtscale shortcircuit --kit sky130`, the lines of point 0 of `runs/shortcircuit/sky130-tt-lvt/measures` | the charges and leakage currents of the lvt inverter at 1.40 V and the chain's input ramps, 0.314208 ns rising and 0.147753 ns falling |
| sky130_unit_sweep_25C.csv | `cellvtscale mixvt --kit sky130`, the 25 C rows of `runs/mixvt/sky130-tt-sweep/measured.csv` with currents to six digits | the unit nfet_01v8 and pfet_01v8, 0.5 by 0.15 um, diode-connected and at VDS = 50 mV, unshifted and with abs(VT) raised by 0.1 V |
