# Test cases

Inputs written by the project's own runs, each committed as the command wrote it.

| file | written by | holds |
| --- | --- | --- |
| sky130_tt_svt_iv_25C.csv | `cellvtscale sweep --kit sky130 --process tt --flavour svt` | the 25 C linear and diode rows of the svt sweep |
| sky130_tt_svt_chain_1v62.meas | `cellvtscale fo4-point --kit sky130 --process tt --flavour svt --vdd 1.62 --temp 55`, its `chain.meas` | the deck's `meas` values of both points, point 0 at -40 C and point 1 at 55 C |
| sky130_tt_svt_chain_1v62_55C_taps.txt.gz | the same run, its `chain_p1.txt` compressed with `gzip -9 -n` | the saved taps n0 to n10 of point 1, as `wrdata` wrote them |
| sky130_tt_lvt_fo4_training.csv | `cellvtscale fit --kit sky130 --process tt`, the lvt training chain's stage delays summed per point | the 25 training points of lvt, with the VT lines and beta of that run in its first line |
