# cellvtscale

cellvtscale traces corner tables back to the devices. It runs ngspice 45 in batch mode on decks generated from templates, fits the alpha-power delay law to each threshold flavour, and judges the fit against direct runs of an FO4 chain at points that never entered the fit. From its own runs of the kits' cells it writes NLDM Liberty that OpenSTA and Yosys read, at supplies that no shipped corner covers. Every number it publishes comes from its own ngspice runs.

| kit | flavours | processes | models |
| --- | --- | --- | --- |
| sky130 | svt, lvt, hvt, and hv (g5v0d10v5) at its own supplies | tt | `libs.tech/combined`, section by process |
| asap7 | R, L, SL (3 fins, L 20 nm) | tt, ff, ss | BSIM-CMG through OSDI, `7nm_TT.pm`, `_FF`, `_SS` |
| ihp-sg13g2 | lv, and hv at its own supplies | tt | PSP through the kit's `.spiceinit`, `cornerMOSlv.lib` and for hv `cornerMOShv.lib`, section `mos_tt` |

## Design

For each flavour we sweep the n and p devices, fit one law per edge and check it on the chain.

- **Device sweep.** One deck per flavour sweeps Id against VGS in 10 mV steps at VDS = 50 mV, diode-connected and at each training supply, at every training temperature.
- **Fit.** VT(T) comes from linear extrapolation at the peak transconductance of the 50 mV sweep, as a straight line in temperature, lowered to the supply by the fall of the constant-current VT with drain bias that the sweeps at the training supplies show. A stage's delay is its step-input delay plus a share of its driving stage's delay, through the input ramp (Sakurai and Newton), and tpHL and tpLH are solved together:

      step = K(T) * VDD / (VDD - VT(T, VDD))^alpha
      tpHL = step(n) + beta * (1/2 - (1 - VTn/VDD) / (1 + alpha_n)) * tpLH
      tpLH = step(p) + beta * (1/2 - (1 - VTp/VDD) / (1 + alpha_p)) * tpHL

  beta is measured on the training chains, one value per kit and process. alpha and K(T) of each edge are fitted with lmfit to the FO4 training stage delays, with VT and beta held, to the least 16-norm of the relative errors, which lies near their worst.
- **FO4 playback.** At the 47 held-out points of each flavour we compare the predicted chain delay and the sums of the five tpHL and five tpLH stages with a direct run. Each device of the chain is placed with W and L alone, with no drain or source area or perimeter, so the fits and the playback describe that chain and not one with drawn junctions. Each must lie within 5 % or 2 ps, whichever is larger. On ASAP7 the same holds at the supplies midway between the specification's, at -40 and 125 C.
- **Temperature inversion.** For each flavour we find the supply where the chain is as fast at -40 C as at 125 C, by a scan of eight supplies and ten bisection steps on direct runs inside one ngspice process, and by solving the fitted law for the same equation. Both are reported side by side in `build/KIT/PROCESS/inversion.csv`, with a plot beside it.
- **Runs.** Each ngspice process runs many points in its `.control` block, on one thread, in its own folder under `build/runs/`. The chain deck measures its crossings with `meas tran`. The pool has as many workers as the least of the process's CPU affinity and its cgroup quota, or `CELLVTSCALE_JOBS`. The measurements of every successful run are cached under `build/cache/` by a hash of the deck with its includes expanded by content, so a planted fault refits without simulating again.

- **Liberty.** For five sky130 hd cells (a221oi_1, mux2i_1, fa_2, nor3_4 and clkbuf_8) at tt_025C_1v80 and tt_025C_1v50, we simulate the netlist that `signoff extract` writes, and for ASAP7's XNOR2x1 in R, L and SL at tt_025C_0v70 and tt_025C_0v65 the kit's `.sp`. We write one small library a cell and corner under `build/lib/LIBRARY/CORNER/`, with the shipped header of the cell's flavour matched to the corner, in its units. Each transient holds one copy of the cell and one input edge, and an ngspice process runs many of them after one model load. The grid gains points from the shipped indices until every cell centre is within a quarter of 5 % or 2 ps of a direct run. Non-unate arcs are written per side state with `when`, and an fa_2 event that switches SUM and COUT counts its energy once, split over both. `doc/liberty.md` has the details.
- **Mixed fingers.** On sky130 an inverter of low- and high-threshold unit fingers in parallel, with widths from Equation 7 of the continuous-VT paper, realizes a threshold between the two, set with `delvto`. We simulate it against a single inverter at the target threshold under the same fanout-of-four load, at the paper's activity of 0.05 and at a leakage-weighted setting at 125 C. A survey checks which kits' shift parameters move their devices.
- **Short-circuit share.** For the sky130 lvt and hvt inverters of the FO4 chain we split the supply energy of each edge into short-circuit energy, from the charge through the device that turns off, and switching energy, at each training supply and at the chain's input ramps and four times them, and set the reduction from lvt to hvt beside the Veendrick cube of the fitted thresholds.
- **Slots.** Every ngspice run of every cellvtscale process on one build tree holds one of the pool's slots, a lock file under `build/slots/`, so a Liberty build and a sign-off run side by side never start more ngspice processes than the pool has workers.

The operating points are the specification's and live in `spec/operating_points.toml`. The method and its measured figures are in `doc/method.md`, and the design review in `doc/design_review.rst`.

## Set-up and use

Both commands do all set-up on a fresh machine with ngspice and the kits under `$PDK_ROOT`. They build a virtual environment in `.venv` and install the package there.

    make run     # the whole flow on the embedded default, sky130 at tt: fits, held-out playback, temperature
                 # inversion, mixed fingers, short-circuit share, and the five hd cells at tt_025C_1v50
    make test    # the unit tests

`make run` ends with a summary, one line an output file with its headline figure: each flavour's worst held-out ratio, each inversion supply direct and fitted, the mixed fingers' worst ratio, the short-circuit reduction from lvt to hvt, and each library's worst off-grid ratio. Beside them, two commands build and sign off more than the default:

    make full                                   # every library and fit of every configuration, each signed off
    make full CONFIGURATIONS="asap7_corners"    # the named configurations alone
    make release                                # make full with signoff run --release, refused while signoff/pending holds a row

The command line covers each step:

    cellvtscale sweep --kit sky130
    cellvtscale fit --kit sky130
    cellvtscale fo4 --kit asap7 --process ff
    cellvtscale inversion --kit sky130 --flavour svt
    cellvtscale corners --kit sky130
    cellvtscale predict --kit sky130 --process tt --flavour svt --vdd 1.5 --temp 25
    cellvtscale fo4-point --kit ihp-sg13g2 --process tt --flavour lv --vdd 1.1 --temp 25
    cellvtscale liberty --configuration sky130hd_sample_target --extract
    cellvtscale liberty --library sky130hd --corner tt_025C_1v50 --cell sky130_fd_sc_hd__fa_2 --extract
    cellvtscale checks --configuration asap7_sample --corner tt_025C_0v70
    cellvtscale arc-point --library sky130hd --corner tt_025C_1v80 --cell sky130_fd_sc_hd__mux2i_1 --pin A1 --when "A0&S" --input fall --slew 0.165 --load 0.00077
    cellvtscale mixvt --kit sky130 --target 0.05
    cellvtscale shift-survey --kit ihp-sg13g2
    cellvtscale shortcircuit --kit sky130

A device command without `--flavour` takes the kit's base flavours. `liberty` builds the cells and corners of each cell configuration that `--configuration` names, from its locked limits under `signoff/`, and `--library sky130hd` names the library's full configurations, `sky130hd_cells` and `sky130hd_corners`, and `--library asap7` names `asap7_cells`. `--corner` and `--cell` narrow the build, several configurations share one pool, and a cell and corner that two of them hold is built once. `--extract` first runs `signoff extract` for a configuration whose cells are extracted. Each library's `build/lib/LIBRARY/CORNER/report.csv` gives the grid, the worst centre, the worst off-grid ratio, the largest slew jump where two side states' delays cross, the arcs written per side state and the run times per cell. `arc-point` runs one event of a written cell at one slew and load and prints each table of its arc beside the direct run. `checks` runs the own Liberty checks of one configuration at one corner, as its sign-off bench does. `predict` answers from the look-up tables in `build/KIT/PROCESS/fit/`, and `fo4-point` from a direct ngspice run of the chain. Both print the same three lines, `chain`, `tphl_sum` and `tplh_sum`, in seconds. A table of another process is refused. `corners` reads the fitted tables of every process under `build/KIT/PROCESS/fit/` and ranks, per flavour and supply, the slowest and fastest process and temperature by the fitted chain delay over the eight temperatures, with a table in `build/KIT/corners.csv`. It leaves out a pair that `signoff/pending` holds back, and runs outside sign-off, since a sign-off bench sees one process. `fo4-point` also keeps the saved taps of its run and checks the deck's measurements against their crossings.

## Sign-off

The project needs `signoff`, the machine's sign-off command. The last line of a run is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed stands on `signoff/pending`, the one list of open items, which CI prints. Each configuration under `signoff/` includes the locked limits of its name.

| configuration | judges | run by |
| --- | --- | --- |
| `sky130_devices` | svt, lvt and hvt at tt: fits, FO4 playback, inversion, mixed fingers, short-circuit share, three planted faults | CI and `make full` |
| `asap7_devices` | R, L and SL at tt: fits, FO4 playback also between the supplies, inversion | CI and `make full` |
| `sg13g2_devices` | lv at tt: fits, FO4 playback, inversion | CI and `make full` |
| `sky130hd_sample_shipped` | clkbuf_8 and mux2i_1 at tt_025C_1v80, with the kit median | CI and `make full` |
| `sky130hd_sample_target` | clkbuf_8 and fa_2 at tt_025C_1v50, with OpenSTA's power of two fa_2 events and a planted writer fault | CI and `make full` |
| `sky130hdll_sample` | the hdll clkbuf_8 at tt_025C_1v80, with the kit median | CI and `make full` |
| `asap7_sample` | XNOR2x1 R at tt_025C_0v70, with the kit median | CI and `make full` |
| `asap7_corners` | R, L and SL at ff and ss: fits, FO4 playback also between the supplies, inversion | `make full` |
| `sky130_corners` | svt, lvt and hvt at ff and ss: fits, FO4 playback, inversion, two planted faults | `make full` |
| `sg13g2_corners` | lv at ff and ss: fits, FO4 playback, inversion, two planted faults | `make full` |
| `sky130_hv_devices` | hv with svt, lvt and hvt at tt: fits, FO4 playback, inversion | `make full` |
| `sg13g2_hv_devices` | hv with lv at tt: fits, FO4 playback, inversion | `make full` |
| `sky130hd_cells` | the five hd cells at both tt corners | `make full` |
| `sky130hd_corners` | the five hd cells at ss_100C_1v60, ss_100C_1v50, ff_n40C_1v95 and ff_n40C_1v85, with OpenSTA's power of two fa_2 events | `make full` |

The hdll kit ships no full adder, so fa_2 has no hdll twin, and the hdll path leaves it out. The kit's ss and ff tables of the hd and hdll cells do not follow its own ss and ff models, so seven hd cells and five hdll twins are left out at the shipped SS and FF corners with their medians, and the planned sample of clkbuf_8 at ss_100C_1v60 stays out of CI (the Liberty notes, section SS and FF corners).
| `sky130hdll_cells` | the hdll twins of a221oi_1, mux2i_1, nor3_4 and clkbuf_8 at tt_025C_1v80, tt_025C_1v50, ss_n40C_1v44 and ff_100C_1v95 | `make full` |
| `asap7_cells` | XNOR2x1 R, L and SL at both corners | `make full` |

`.ci/run` installs, reads every configuration and locked limits file that it does not run with `signoff validate`, and starts `.ci/flow` on its fixed list of seven configurations beside the tests. The flow builds the sample's six libraries with `cellvtscale liberty` while the three device configurations sign off, all sharing the pool's slots, then runs `signoff run` on each sample configuration, which judges the libraries just built, and draws the error histograms against the kits' tables with `cellvtscale histograms`. `make full` runs the same flow on every configuration. The device benches name their flavours, so a flavour added to a kit entry joins no sign-off by itself.

The bench `own` of each cell configuration runs our own Liberty checks on the same files at each corner: delay and slew at unseen off-grid points, leakage and switching energy against second methods, OpenSTA's power of two fa_2 events where the configuration holds fa_2, the arrival of a path of its own cells with SPEF wires in OpenSTA, with and without the SDF that it writes, against ngspice, and Yosys's mapping of small designs onto its written cells. The paths and mappings are these:

| configuration | timed path | mapping designs |
| --- | --- | --- |
| `sky130hd_cells` and `sky130hd_corners` | clkbuf_8, a221oi_1, nor3_4, mux2i_1, fa_2 | AOI, NOR and mux logic onto a221oi_1, nor3_4 and mux2i_1, a ripple adder onto fa_2, a fan-out onto clkbuf_8 |
| `sky130hdll_cells` | the hdll clkbuf_8, a221oi_1, nor3_4, mux2i_1 | AOI, NOR and mux logic onto the three hdll logic twins, a fan-out onto the hdll clkbuf_8 |
| `sky130hdll_sample` | five hdll clkbuf_8 | a fan-out onto the hdll clkbuf_8 |
| `sky130hd_sample_shipped` | clkbuf_8, mux2i_1 through A0, A1 and S, clkbuf_8 | an inverting multiplexer tree onto mux2i_1, a fan-out onto clkbuf_8 |
| `sky130hd_sample_target` | clkbuf_8, three fa_2 as a ripple carry, clkbuf_8 | a ripple adder onto fa_2, a fan-out onto clkbuf_8 |
| `asap7_cells` | five XNOR2x1 of each flavour | a parity tree onto each flavour |
| `asap7_sample` | five XNOR2x1 R | a parity tree onto R |

Each ABC mapping adds three aid cells that the netlist may not use, since ABC refuses a library of fewer than three function classes. Yosys's `extract_fa` and a techmap put the full adders onto fa_2, and `insbuf` puts the buffers onto clkbuf_8, since ABC removes buffers. A mapping fails when its netlist holds a cell that is not written or leaves out a cell that it names. The own figures are bounded by [[spec]] rows, which gate like every sign-off check.

A flavour is published at a process unless `signoff/pending` holds a row `fit:KIT:FLAVOUR:PROCESS` with its measured error and the run that measured it, and a fit row without its process is refused. No accuracy gate ever stands on that list, and CI fails if one does. Likewise a cell whose library misses at a corner is left out of a configuration by a row `CONFIGURATION:liberty:CELL/CORNER/present` with its measured error and run, and the paths, mappings and power check that name it then fail.

Small samples of the built libraries, clkbuf_8 at each hd corner and the R flavour of XNOR2x1, are committed under `lib/CORNER/`, copied by `make liberty-samples` after `make liberty`. The [[rebuilt]] entries of the sample configurations hold clkbuf_8 at both hd tt corners and XNOR2x1 R at tt_025C_0v70 to the files just built in CI, and those of the full configurations hold all eight in `make full`. The look-up table samples under `samples/` are held likewise by [[rebuilt]] entries of each device configuration. signoff 1.6c runs that check before the fo4 bench has written its tables, so the bench compares the samples itself, the spec row `samples_rebuilt` judges that, and the rebuilt items stand on `signoff/pending` with a `tool:` reason.

## Budget

`.ci/run` and `make full` time each item with GNU time, its children included, and print the wall time and core-minutes of each at their end. `.ci/run` also reads the load average every 10 s. CI must end within 55 minutes under `taskset -c 0,1`, and its target is 84 core-minutes. The runs below are on clean clones with an empty HOME: CI of commit b05e544 on the machine's 8 cores and under `taskset -c 0,1`, each with the machine to itself, and `make full` of commit 4ef39be under `taskset -c 2-7`, beside a CI run of that commit on the other two cores. The code of the two commits is the same.

| item | CI on 8 cores, wall (s) | core-minutes | CI on 2 cores, wall (s) | core-minutes | CI target | `make full` on 6 cores, wall (s) | core-minutes |
| --- | --- | --- | --- | --- | --- | --- | --- |
| install and unit tests | 78 and 221 | 5.2 | 51 and 609 | 7.3 | 4 | | |
| sky130 devices, inversion, mixed fingers, short-circuit share, three faults | 501 | 11.2 | 2307 | 10.9 | 12 | 1046 | 13.2 |
| ASAP7 devices and inversion at tt | 532 | 20.1 | 2046 | 18.2 | 21 | 815 | 21.5 |
| ASAP7 devices and inversion at ff and ss | | | | | | 1378 | 44.0 |
| IHP devices and inversion | 381 | 8.0 | 1831 | 6.9 | 8 | 515 | 8.5 |
| Liberty build, the sample's 5 libraries in CI and all 16 in `make full`, with their off-grid waves | 839 | 33.5 | 2346 | 34.5 | 34 | 2697 | 165.0 |
| sign-off of the sample configurations, their own checks, one planted fault and the histograms | 90 | 2.2 | 106 | 2.2 | 5 | 98 | 2.4 |
| sign-off of `sky130hd_cells` and `asap7_cells` with their histograms | | | | | | 168 | 6.7 |
| the whole run | 1030 | 80.2 | 2519 | 80.0 | 84 | 3033 | 261.4 |

The load average was 5.3 on the mean and 9.9 at its peak on 8 cores, and 2.5 and 5.3 on 2. The Liberty build set the length of every run. Its reports give the sample's fa_2 at tt_025C_1v50 1041.4 core-seconds on 8 cores and 1166.2 on 2. In `make full`, with every core of the machine busy, the sixteen libraries took 9713 core-seconds in their reports, fa_2 at tt_025C_1v80 2482.3 of them, against 133.4 core-minutes for the whole build in the CI run of 509dab0. The CI run of 4ef39be under `taskset -c 0,1` beside `make full` took 2978 s and 94.3 core-minutes. The CI run of 3dab350 under `taskset -c 0,1` beside `make full` of that commit on the other six cores took 3169 s and 99.5 core-minutes, with the tests at 912 s and 11.6 core-minutes, and that `make full` run took 2862 s and 240.2 core-minutes, the Liberty build 2511 s and 153.1 of them. The CI run of a4f811e under `taskset -c 0,1`, beside `make full` of the four device configurations on the other six cores for its first 16 minutes, took 2502 s and 78.7 core-minutes, and that `make full` run took 971 s and 78.2 core-minutes. `make full` of `sky130_hv_devices` and `sg13g2_hv_devices` on a clean clone of d70183b, under `taskset -c 2-7` beside a CI run, took 534 s and 33.0 core-minutes, every deck simulated afresh. The items over their targets stand on `signoff/pending`. `make run` on a clean clone with an empty HOME on 8 cores took 799 s and 53.0 core-minutes at commit 5989296.

## Packages

Every package of the plan is served by PyPI: numpy, scipy, lmfit, pandas, matplotlib, liberty-parser, jinja2 and pytest.
