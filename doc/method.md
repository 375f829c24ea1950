# Method notes: alpha-power fits and FO4 playback

## Design

We fit one delay law per threshold flavour and judge it only at operating points that never entered the fit. A chain stage's delay is its step-input delay plus a share of the delay of the stage that drives it, because that stage sets its input ramp (Sakurai and Newton, the ramp-input delay):

    step(edge)  = K(T) * VDD / (VDD - VT(T, VDD))^alpha
    VT(T, VDD)  = VT0 + kVT * (T - 25 C) - lowering * (VDD - 50 mV)
    K(T)        = one value per training temperature, linear between them
    tpHL        = step(n) + beta * (1/2 - (1 - VTn/VDD) / (1 + alpha_n)) * tpLH
    tpLH        = step(p) + beta * (1/2 - (1 - VTp/VDD) / (1 + alpha_p)) * tpHL

The last two lines are solved together at each point. A point where the product of the two slope coefficients reaches 1 has no solution and is refused. beta is the ratio of a stage's full-swing input ramp to the delay of the stage that drives it. It is measured on the chains, never fitted. VT0, kVT and the lowering come from the device sweep alone, and alpha and K from the training delays.

The training and held-out points are the specification's, read from `spec/operating_points.toml`: 25 training points and 47 held-out points per flavour and process, on each kit. On ASAP7, whose law lies within a few percent of its allowance, the fo4 bench also judges 16 points between them, the supply midway between each two neighbouring supplies of the specification at -40 and 125 C, which no fit sees either, and the spec row `fo4_between` of `asap7_devices` and `asap7_corners` bounds their worst as `fo4_heldout` bounds the held-out one.

## Kits

Each kit entry in `cellvtscale/kits.py` names its model files, devices and sizes, and nothing else in the package names a kit.

| kit | flavours | devices and sizes | models | window capacitance |
| --- | --- | --- | --- | --- |
| sky130 | svt, lvt, hvt | nfet_01v8 and pfet_01v8 families, n 0.65/0.15, p 1.0/0.15 (lvt p 1.0/0.35) | `libs.tech/combined/sky130.lib.spice`, section by process | 10 fF |
| asap7 | R, L, SL | nmos and pmos rvt, lvt, slvt, 3 fins, L 20 nm, OSDI instances (`N`) | `models/ngspice/7nm_TT.pm`, `_FF`, `_SS` by process, `bsimcmg.osdi` through the `.spiceinit` | 1.3 fF |
| ihp-sg13g2 | lv | sg13_lv_nmos 0.74/0.13, sg13_lv_pmos 1.12/0.13, the sizes of sg13g2_inv_1 | `cornerMOSlv.lib`, section `mos_PROCESS`, PSP through the kit's own `.spiceinit` with PDK set | 17 fF |
| sky130 | hv | nfet_g5v0d10v5 0.75/0.5, pfet_g5v0d10v5 1.5/0.5 | as svt | 20 fF |
| ihp-sg13g2 | hv | sg13_hv_nmos 0.6/0.45, sg13_hv_pmos 1.2/0.45 | `cornerMOShv.lib` after `cornerMOSlv.lib`, section `mos_PROCESS` | 34 fF |

The hv flavours are thick-oxide devices at 3.3 V nominal. Each takes its own training and held-out supplies from `[kit.KIT.flavour.hv]` of the operating points, sky130 2.70 to 3.95 V and IHP 2.70 to 3.60 V, at every flavour's temperatures. An hv flavour is no base flavour, so it never moves its kit's beta, and a bench of hv also runs the base flavours' training chains, which set beta. Its sweep runs to its own top supply, its VT extraction and saturation window scale with its W/L as the others' do, and its window capacitance is twice its kit's, a margin for its larger stage. Like the kit's, it only sizes transient windows, and no published figure depends on it.

Under `signoff` every deck includes `$SIGNOFF_HEADER` instead, which must be of the process asked for. A process that the kit lacks (asap7 sf, say) and an unknown kit are refused with the names that the kit has. The ASAP7 cards carry parameters that the OSDI build of BSIM-CMG ignores (version, coremod, capmod, nseg), and ngspice warns of them on every load. We use the cards as the kit ships them.

## Decks

- **I-V sweep** (`cellvtscale/templates/iv_sweep.sp.j2`). One deck per flavour holds three copies of each device, biased at VDS = 50 mV, diode-connected and at a drain source that steps through the training supplies. VGS runs from 0 to the top training supply in 10 mV steps. The p devices see the negative of each n bias through controlled sources, so one `dc` sweep serves both. Each temperature starts with `reset` and `option temp`.
- **FO4 chain** (`cellvtscale/templates/fo4_chain.sp.j2`). Two drivers, ten measured stages and two loaded end stages. Each of these 14 inverters drives the next one and three more copies of itself, 56 inverters in all, each a real instance. Each device is placed with W and L alone, with no drain or source area or perimeter, so the fits and the playback describe that chain and not one with drawn junctions. A ramp drives the first driver. The deck saves only the eleven nodes n0 to n10 and measures them with `meas tran` in its `.control` loop.

Each point's window is sized from the swept drive current, `C * VDD / I`, with C the kit's window capacitance and I the harmonic mean of the n and p diode currents at VGS = VDD. The maximum step is 1/40 of that stage estimate. The window of the chain decks never depends on the fit, so a planted fault that changes the fit leaves every one of them, and so every cache entry, as it was. The inversion decks below take their windows from the fit, and the faults do not run them. We set the ASAP7 and IHP capacitances from one chain point each, where the estimate first came out 6.9 ps against 9.6 ps measured on ASAP7 R and 47 ps against 169 ps on IHP lv.

Every point sets its supply with `alterparam` and resets, so that its operating point starts from a `.nodeset` of every node at its logic level before the ramp, at that supply. Without it the ASAP7 chain stopped with "Transient op failed, timestep too small": the operating point started from the switched chain of the point before, and at ff and -40 C even a fresh first point failed. The reset is also where each point sets its temperature. The inversion's bisection then met two single supplies where even that failed (ASAP7 R at 0.518125 V and -40 C at tt, and one at ff), so the chain netlist also sets `.option noopiter gmin=1e-15`. On an ASAP7 R scan deck that moved no measured time by more than 6.1e-7.

## Measurement

For every point and every node n0 to n10 the deck measures four times: the first crossings of 30 %, 50 % and 70 % of VDD, and the last crossing of 50 %. It prints each with `print NAME >> chain.meas`, at the 7 significant digits that `meas` keeps (1 fs on an arrival near 1 ns). The runner parses that file, and a line that is not `NAME = number` stops the study with the deck's path.

A `meas` that finds no crossing writes no line. A point with a line missing has ended before its last edge, so it is run again with its window doubled, at most twice, and then the study stops with the deck's path and the first missing measurement. ngspice logs such a measurement as `Error: measure NAME when(WHEN) : out of interval`, and only that line is left to the study. Every other error in the log voids the run.

From the crossing times we take:

- the stage delays, between the 50 % crossings of consecutive nodes. The odd stages give tpHL and the even ones tpLH, and the chain delay is their sum;
- each node's full-swing ramp, its 30 to 70 % time over 0.4.

Each node must cross 50 % once (the first and last crossings agree), in the expected sense (30 %, 50 % and 70 % in order), and after the node before it, or the study stops with the deck's path. A study also checks that ngspice ran each analysis at the temperature that the deck set, and that the chain delay moves with temperature at some supply.

### Second method

`cellvtscale fo4-point` also writes the saved taps of its points with `wrdata`, and takes the same crossings from them in Python, linear between time points. It stops if the two methods differ by more than 0.1 % in any stage delay or ramp. The case `tests/cases/sky130_tt_svt_chain_1v62*` holds one such run's measurements and the taps of its point at 1.62 V and 55 C. There the two methods agree within 6.2e-6 on the delays and 1.7e-5 on the ramps, and a test holds them to 0.1 %.

## Threshold voltage

VT at each training temperature is taken by linear extrapolation on the 50 mV sweep. At the VGS of greatest transconductance the tangent to Id meets zero current at VT + VDS/2, so VT is that intercept less 25 mV. A sweep whose transconductance peaks at either end, or whose current falls anywhere as VGS rises, is refused. VT0 and kVT come from a straight line through the five values, and every prediction uses the line.

A stage starts to switch with VDD across the device that turns on, not 50 mV. The sweeps at each training supply give the constant-current VT (the VGS at 100 nA times W/L) at five more drain biases. The slope of that VT against drain bias, over the 50 mV sweep and the five, is the lowering. It is not DIBL alone. At a fixed current a device at 50 mV drain bias needs more gate voltage than one in saturation even without DIBL, and over the five supplies alone the slope is about half as steep (0.015 against 0.024 V/V on ASAP7 nmos_rvt at 25 C). The law wants the step from 50 mV to the supply, which the line through all six holds. We take its mean over the training temperatures, one value per device, and refuse a value outside 0 to 0.5 V/V, in extraction and when a table is read. The law uses VT lowered to the point's supply. A replay on the cached runs with the slope over the five supplies alone, or with the lowering per temperature, improved no kit.

The saturation fit of the earlier method stays as a comparison and as a check on the sweep. It fits `Idsat = B (VGS - VT)^alpha` to the diode-connected sweep over a window from the larger of half the top training supply and the constant-current VT plus 0.2 V, up to the top supply, and refuses a VT within 10 mV of the window's edge. Its VT and alpha are written in each table as `vt_saturation_V` and `alpha_sweep`, with the window's edge as `window_low_V`.

### Why not the saturation extrapolation

The saturation fit's VT sits above the threshold that the chain sees near its lowest supply. On ASAP7 nmos_rvt it gave 0.416 V at -40 C, 34 mV under the lowest supply of 0.45 V, while the chain switched there in 28 ps a stage. With that VT the delay alpha went to its lower bound and no ASAP7 flavour passed. In the first `cellvtscale fo4 --kit asap7` run at tt the worst ratios were 4.81 on R, 2.31 on L and 1.80 on SL, and ff and ss were alike. Replaying the cached runs of that run and of sky130's gave these worst ratios:

| VT | sky130 svt, lvt, hvt | ASAP7 tt R, L, SL | IHP lv |
| --- | --- | --- | --- |
| saturation extrapolation (the earlier method) | 0.33, 0.78, 0.62 | 4.81, 2.31, 1.80 | 0.40 |
| linear extrapolation | 0.56, 0.73, 0.64 | 1.03, 1.06, 1.00 | 0.38 |
| linear extrapolation, lowered to the supply (this method) | 0.41, 0.62, 0.76 | 1.003, 1.000, 0.961 | 0.19 |

The replay also tried what did not serve, each on the same cached runs:

- alpha linear in temperature passed every ASAP7 flavour at tt (0.36 to 0.66), but it let the kVT fault through on sky130 svt (0.51) and lvt (0.77), so the fault would be caught by hvt alone;
- beta taken per point from the training chains, or as a line in VT/VDD, was worse on ASAP7 R (2.39 and 1.33);
- the overdrive smoothed into weak inversion with the slope factor of the sweep (m about 1.0 on ASAP7) changed no ratio by more than 0.02;
- VT from the effective current of the sweep ((I at VGS = VDD, VDS = VDD/2 plus I at VGS = VDD/2, VDS = VDD) / 2) passed L and SL at tt but left R at 1.15 to 1.63, and put sky130 svt at 1.19.

### Second methods at one point

At 25 C on the sky130 svt devices we compare linear extrapolation with the constant-current VT. The sweep is `tests/cases/sky130_tt_svt_iv_25C.csv`, written by `cellvtscale sweep`.

| device | constant current | linear extrapolation | saturation extrapolation |
| --- | --- | --- | --- |
| n, nfet_01v8 0.65/0.15 | 0.694 V | 0.739 V | 0.825 V |
| p, pfet_01v8 1.0/0.15 | 0.766 V | 0.743 V | 0.775 V |

The hv devices at 25 C, from the linear sweeps of the hv configurations in the `make full` run of d70183b (`build/signoff/CONFIGURATION/spec/fo4/tt/KIT/tt/iv/hv.csv`), with the constant-current VT at 100 nA times their own W/L:

| device | constant current | linear extrapolation | saturation extrapolation |
| --- | --- | --- | --- |
| n, nfet_g5v0d10v5 0.75/0.5 | 0.791 V | 0.824 V | 1.077 V |
| p, pfet_g5v0d10v5 1.5/0.5 | 0.945 V | 0.895 V | 1.131 V |
| n, sg13_hv_nmos 0.6/0.45 | 0.617 V | 0.649 V | 1.043 V |
| p, sg13_hv_pmos 1.2/0.45 | 0.656 V | 0.641 V | 0.918 V |

The methods define VT differently, and a test holds the linear and constant-current values within 15 % of each other, which still fails a factor of two or a p device read with the wrong sign.

The lowering is compared on the ASAP7 R sweep at 25 C (`tests/cases/asap7_tt_R_iv_25C.csv`) with the gate shift between the 50 mV sweep and the top supply alone, at a tenth of the constant current. The regression gives 0.0244 V/V on nmos_rvt and 0.0368 on pmos_rvt, and the second method 0.0242 and 0.0361. A test holds them within 10 %. Both read the 50 mV sweep, so this compares the method's arithmetic and current level, not its definition.

## beta

beta is one value per kit and process. For every training point of the kit's base flavours (on sky130 svt, lvt and hvt, named in the kit entry) we take each stage input's full-swing ramp over the 50 % delay of the measured stage that drives it. Stage 1 is left out, since its driver is not measured. That gives nine ratios a point, five on falling inputs and four on rising ones. beta is the mean of the six means per flavour and input sense, so each edge weighs the same.

The figures come from the clean-clone `make full` run of commit 4ef39be on 2026-12-21, on 6 cores beside a 2-core CI run (bench log `build/signoff/sky130_devices/spec/fo4/tt/command.log`, table `build/signoff/sky130_devices/spec/fo4/tt/sky130/tt/fit/beta.csv`). The CI run of the same commit wrote the same table.

| flavour | input | mean | spread (min to max) | ratios |
| --- | --- | --- | --- | --- |
| svt | falling | 1.223 | 0.845 to 1.483 | 125 |
| svt | rising | 1.867 | 1.748 to 1.969 | 100 |
| lvt | falling | 1.580 | 1.152 to 1.889 | 125 |
| lvt | rising | 1.889 | 1.735 to 2.069 | 100 |
| hvt | falling | 1.138 | 0.673 to 1.531 | 125 |
| hvt | rising | 1.817 | 1.767 to 1.926 | 100 |

beta = 1.586 on sky130 at tt.

This rule was chosen after sky130's held-out figures had been seen (the architecture, section Device sweep and fit), so sky130 does not test the rule itself. ASAP7 and IHP are its first unseen kits, and both ran it unchanged. lvt depends on the other flavours through the mean. The same `make full` run gave the other kits these values, ASAP7's ff and ss from `asap7_corners`. The sky130 and IHP rows at ff and ss come from `sky130_corners` and `sg13g2_corners` in the clean-clone `make full CONFIGURATIONS="sky130_corners sg13g2_corners"` run of commit fdded8f on 2026-12-21, on 6 cores beside a 2-core CI run. sky130 lvt at ff has no fit, but its training chains run for beta all the same.

| kit and process | beta | lowest and highest flavour mean |
| --- | --- | --- |
| asap7 tt | 1.692 | 1.192 (R, falling) to 2.047 (SL, rising) |
| asap7 ff | 1.684 | 1.202 (R, falling) to 2.013 (SL, rising) |
| asap7 ss | 1.681 | 1.171 (R, falling) to 2.078 (SL, rising) |
| ihp-sg13g2 tt | 1.482 | 1.286 (lv, falling) to 1.679 (lv, rising) |
| sky130 ff | 1.687 | 1.314 (hvt, falling) to 1.938 (svt, rising) |
| sky130 ss | 1.494 | 1.031 (hvt, falling) to 1.805 (lvt, rising) |
| ihp-sg13g2 ff | 1.651 | 1.504 (lv, falling) to 1.798 (lv, rising) |
| ihp-sg13g2 ss | 1.303 | 1.120 (lv, falling) to 1.485 (lv, rising) |

On sky130 and IHP beta rises from ss to ff by 13 and 27 %, where ASAP7's moves by under 1 %. A fast process makes a stage's edges shorter next to its delay. On ASAP7 R the single ratios spread from 0.50 at 0.45 V and -40 C to 2.08, against 0.85 to 1.97 on sky130 svt. Near threshold a stage's output edge is short next to its delay, which one beta can't follow.

## Delay fit

alpha of each edge and K of each edge at each training temperature are fitted with lmfit to both edges' training stage delays together (the sum of five stages over five), with VT on its line and beta held. The fit minimizes the 16-norm of the relative errors of each edge's delay at each point, which lies near their worst, since the held-out gate judges the worst point. It starts from the least-squares fit, and each error is taken over 5 % so that the residuals that lmfit squares stay near one. The section on candidate temperature laws below gives the replay that chose this norm. We never refit VT or beta to the delays, since a delay fit would absorb a wrong kVT, and a fitted beta absorbed the alpha-against-VDD fault on svt and lvt in the architecture's replay.

Each K is fitted as a factor on a scale of its edge's delays. With K in seconds (about 1e-11) beside alpha (about 1), leastsq stopped at different points from different starts. In the first `cellvtscale run` of this method, with K in seconds, lvt ended at alpha_n 1.61 with 2.8 % training rms on tpHL and a held-out ratio of 1.023. That run's build was not kept, and a copy of that fit gives the same 1.61 on the committed lvt training sums. Scaled, every start of alpha from 0.8 to 2.5 on both edges ends at the same least-squares minimum. A test holds the least-squares fit to that minimum on the committed lvt training sums, where its worst training error is 4.59 %, and another holds the 16-norm fit from it to a worst error of 3.17 % with alpha_n 2.22. The fitted alpha is written as it falls, even at a bound, and the held-out playback judges it.

The alpha of the saturation fit is written beside the delay alpha in each table for comparison. They differ widely, as the architecture's probes found on svt. On sky130 lvt the delay alpha of the n edge is 2.42 against 1.08 from the sweep. The slope term takes much of lvt's n edge, so such numbers are fitting parameters and not device properties.

## Results

All figures below come from the device configurations `sky130_devices`, `asap7_devices` at tt, `asap7_corners` at ff and ss, and `sg13g2_devices` in the clean-clone `make full CONFIGURATIONS="sky130_devices asap7_devices asap7_corners sg13g2_devices"` run of commit a4f811e on 2026-12-21, on 6 cores beside a 2-core CI run, with the fit to the least 16-norm. The hv rows come from `sky130_hv_devices` and `sg13g2_hv_devices` in the clean-clone `make full CONFIGURATIONS="sky130_hv_devices sg13g2_hv_devices"` run of commit d70183b on 2026-12-21, on 6 cores beside a 2-core CI run, whose base flavours gave the same figures as the device configurations, and a run of abfa558 from that run's cache wrote the same tables. The sky130 and IHP rows at ff and ss come from `sky130_corners` and `sg13g2_corners` in the clean-clone `make full CONFIGURATIONS="sky130_corners sg13g2_corners"` run of commit fdded8f on 2026-12-21, on 6 cores beside a 2-core CI run, with the rerun of 347030d from its cache for the faults. We read them from the bench logs `build/signoff/CONFIGURATION/spec/fo4/CORNER/command.log` and the tables and reports under `build/signoff/CONFIGURATION/spec/fo4/CORNER/KIT/PROCESS/`. `cellvtscale fo4 --kit KIT --process PROCESS` gives the same figures, and samples of the published tables are in `samples/`. Its decks load the models from the kit entry where the sign-off's load them through `$SIGNOFF_HEADER`, so the two share no entry of the run cache. `make samples` wrote the samples of a4f811e in this way from the replay's cache, and the benches of the `make full` run found every one equal to the table they had just written.

| kit | process | flavour | device | VT0 (V) | kVT (mV/K) | lowering (V/V) | alpha | alpha of the sweep | K at 25 C (s) | training rms |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130 | tt | svt | n | 0.742 | -0.71 | 0.056 | 1.723 | 1.13 to 1.16 | 2.45e-11 | 0.95 % |
| sky130 | tt | svt | p | 0.747 | -2.07 | 0.142 | 1.196 | 1.39 to 1.46 | 4.43e-11 | 1.21 % |
| sky130 | tt | lvt | n | 0.654 | -0.52 | 0.059 | 2.478 | 1.08 to 1.09 | 1.27e-11 | 2.12 % |
| sky130 | tt | lvt | p | 0.486 | -1.30 | 0.086 | 1.218 | 1.18 to 1.34 | 1.01e-10 | 1.81 % |
| sky130 | tt | hvt | n | 0.742 | -0.71 | 0.056 | 2.337 | 1.13 to 1.16 | 1.50e-11 | 2.16 % |
| sky130 | tt | hvt | p | 0.865 | -1.89 | 0.074 | 1.112 | 1.23 to 1.38 | 4.47e-11 | 2.05 % |
| sky130 | tt | hv | n | 0.824 | -1.24 | 0.040 | 1.117 | 1.07 to 1.14 | 1.03e-10 | 1.24 % |
| sky130 | tt | hv | p | 0.897 | -1.82 | 0.037 | 1.392 | 1.30 to 1.43 | 1.75e-10 | 0.98 % |
| asap7 | tt | R | n | 0.286 | -0.36 | 0.026 | 1.200 | 0.88 to 1.12 | 3.31e-12 | 2.56 % |
| asap7 | tt | R | p | 0.272 | -0.59 | 0.038 | 1.180 | 1.03 to 1.36 | 3.53e-12 | 2.94 % |
| asap7 | tt | L | n | 0.219 | -0.37 | 0.027 | 1.242 | 0.83 to 1.01 | 3.22e-12 | 2.37 % |
| asap7 | tt | L | p | 0.213 | -0.60 | 0.039 | 1.114 | 0.96 to 1.17 | 4.18e-12 | 2.87 % |
| asap7 | tt | SL | n | 0.157 | -0.37 | 0.027 | 1.221 | 0.76 to 0.90 | 3.45e-12 | 2.57 % |
| asap7 | tt | SL | p | 0.152 | -0.60 | 0.039 | 1.135 | 0.88 to 1.01 | 4.63e-12 | 2.69 % |
| asap7 | ff | R | n | 0.280 | -0.37 | 0.027 | 1.171 | 0.90 to 1.16 | 3.09e-12 | 2.73 % |
| asap7 | ff | R | p | 0.274 | -0.58 | 0.042 | 1.134 | 1.05 to 1.38 | 3.36e-12 | 3.05 % |
| asap7 | ff | L | n | 0.213 | -0.37 | 0.028 | 1.174 | 0.85 to 1.03 | 3.20e-12 | 2.43 % |
| asap7 | ff | L | p | 0.214 | -0.59 | 0.043 | 1.093 | 0.98 to 1.20 | 3.90e-12 | 2.93 % |
| asap7 | ff | SL | n | 0.151 | -0.37 | 0.028 | 1.146 | 0.76 to 0.91 | 3.49e-12 | 2.50 % |
| asap7 | ff | SL | p | 0.153 | -0.59 | 0.043 | 1.122 | 0.90 to 1.04 | 4.32e-12 | 2.72 % |
| asap7 | ss | R | n | 0.295 | -0.35 | 0.025 | 1.228 | 0.87 to 1.10 | 3.59e-12 | 2.36 % |
| asap7 | ss | R | p | 0.272 | -0.59 | 0.035 | 1.223 | 1.01 to 1.32 | 3.79e-12 | 2.87 % |
| asap7 | ss | L | n | 0.228 | -0.35 | 0.026 | 1.286 | 0.83 to 1.02 | 3.44e-12 | 2.39 % |
| asap7 | ss | L | p | 0.212 | -0.60 | 0.036 | 1.136 | 0.93 to 1.15 | 4.53e-12 | 2.85 % |
| asap7 | ss | SL | n | 0.166 | -0.36 | 0.026 | 1.284 | 0.77 to 0.90 | 3.55e-12 | 2.64 % |
| asap7 | ss | SL | p | 0.151 | -0.60 | 0.036 | 1.141 | 0.87 to 0.99 | 5.07e-12 | 2.67 % |
| ihp-sg13g2 | tt | lv | n | 0.552 | -0.73 | 0.062 | 1.457 | 1.45 to 1.57 | 2.65e-11 | 0.51 % |
| ihp-sg13g2 | tt | lv | p | 0.466 | -0.71 | 0.058 | 1.643 | 1.62 to 1.66 | 2.72e-11 | 0.58 % |
| ihp-sg13g2 | tt | hv | n | 0.645 | -0.61 | 0.027 | 1.278 | 0.99 to 1.15 | 1.22e-10 | 1.18 % |
| ihp-sg13g2 | tt | hv | p | 0.636 | -1.11 | 0.013 | 1.361 | 1.36 to 1.51 | 1.91e-10 | 0.96 % |
| sky130 | ff | svt | n | 0.719 | -0.64 | 0.065 | 1.867 | 1.09 to 1.12 | 1.91e-11 | 0.92 % |
| sky130 | ff | svt | p | 0.704 | -2.04 | 0.185 | 1.124 | 1.32 to 1.42 | 4.68e-11 | 1.24 % |
| sky130 | ff | hvt | n | 0.719 | -0.64 | 0.065 | 2.315 | 1.09 to 1.12 | 8.95e-12 | 3.01 % |
| sky130 | ff | hvt | p | 0.804 | -1.86 | 0.110 | 1.140 | 1.12 to 1.18 | 4.88e-11 | 3.45 % |
| sky130 | ss | svt | n | 0.766 | -0.75 | 0.055 | 1.690 | 1.17 to 1.19 | 2.86e-11 | 1.32 % |
| sky130 | ss | svt | p | 0.789 | -2.07 | 0.113 | 1.250 | 1.42 to 1.49 | 4.60e-11 | 1.19 % |
| sky130 | ss | lvt | n | 0.709 | -0.54 | 0.056 | 2.373 | 1.10 to 1.11 | 1.49e-11 | 1.28 % |
| sky130 | ss | lvt | p | 0.544 | -1.42 | 0.083 | 1.110 | 1.15 to 1.29 | 1.12e-10 | 1.04 % |
| sky130 | ss | hvt | n | 0.766 | -0.75 | 0.055 | 2.230 | 1.17 to 1.19 | 1.96e-11 | 2.75 % |
| sky130 | ss | hvt | p | 0.927 | -1.87 | 0.058 | 1.220 | 1.30 to 1.46 | 4.64e-11 | 2.75 % |
| ihp-sg13g2 | ff | lv | n | 0.483 | -0.72 | 0.062 | 1.510 | 1.46 to 1.56 | 2.33e-11 | 0.48 % |
| ihp-sg13g2 | ff | lv | p | 0.416 | -0.72 | 0.058 | 1.580 | 1.64 to 1.67 | 2.52e-11 | 0.47 % |
| ihp-sg13g2 | ss | lv | n | 0.611 | -0.68 | 0.057 | 1.464 | 1.42 to 1.47 | 2.91e-11 | 0.52 % |
| ihp-sg13g2 | ss | lv | p | 0.531 | -0.68 | 0.058 | 1.670 | 1.65 to 1.67 | 2.89e-11 | 0.70 % |

hvt's n device is svt's, so its VT line repeats svt's. sky130 lvt at ff has no row, since its fit is refused (below). The hv devices fit as well as the thin-oxide ones, at 1.0 to 1.2 % training rms, with a VT near 0.82 and 0.90 V on sky130 and 0.64 V on IHP. Its delay law differs because its stages are driven by the hvt p stage. VT0 is the line's value at 25 C and 50 mV.

Held-out playback, worst ratio of error to allowance over the 47 points of each flavour and process. A negative error is a prediction short of the direct run.

| kit | process | flavour | chain | tpHL sum | tpLH sum | worst | published |
| --- | --- | --- | --- | --- | --- | --- | --- |
| sky130 | tt | svt | 0.211 (1.55 V, -20 C, +1.1 %) | 0.386 (1.40 V, 55 C, +1.9 %) | 0.387 (1.47 V, -40 C, +1.9 %) | 0.387 | yes |
| sky130 | tt | lvt | 0.386 (1.47 V, 125 C, -1.9 %) | 0.588 (1.95 V, 55 C, +2.9 %) | 0.519 (1.95 V, -20 C, -2.6 %) | 0.588 | yes |
| sky130 | tt | hvt | 0.473 (1.62 V, -40 C, +2.4 %) | 0.760 (1.78 V, -40 C, +3.8 %) | 0.684 (1.90 V, 125 C, +3.4 %) | 0.760 | yes |
| sky130 | tt | hv | 0.374 (3.95 V, 105 C, +1.9 %) | 0.433 (2.85 V, -40 C, +2.2 %) | 0.358 (3.95 V, 105 C, +1.8 %) | 0.433 | yes |
| asap7 | tt | R | 0.810 (0.75 V, 125 C, +4.1 %) | 0.757 (0.75 V, 125 C, +3.8 %) | 0.923 (0.57 V, -40 C, +4.6 %) | 0.923 | yes |
| asap7 | tt | L | 0.880 (0.75 V, 125 C, +4.4 %) | 0.843 (0.75 V, 125 C, +4.3 %) | 0.921 (0.49 V, -40 C, +4.6 %) | 0.921 | yes |
| asap7 | tt | SL | 0.875 (0.75 V, 125 C, +4.4 %) | 0.758 (0.45 V, 105 C, -3.8 %) | 0.908 (0.49 V, -40 C, +4.5 %) | 0.908 | yes |
| asap7 | ff | R | 0.881 (0.75 V, 125 C, +4.4 %) | 0.834 (0.75 V, 125 C, +4.2 %) | 0.957 (0.57 V, -40 C, +4.8 %) | 0.957 | yes |
| asap7 | ff | L | 0.908 (0.75 V, 125 C, +4.5 %) | 0.794 (0.75 V, 125 C, +4.4 %) | 0.996 (0.49 V, -40 C, +5.0 %) | 0.996 | no |
| asap7 | ff | SL | 0.894 (0.75 V, 125 C, +4.5 %) | 0.769 (0.45 V, 105 C, -3.8 %) | 0.898 (0.49 V, -40 C, +4.5 %) | 0.898 | yes |
| asap7 | ss | R | 0.795 (0.57 V, -40 C, +4.0 %) | 0.719 (0.80 V, 105 C, +3.6 %) | 0.898 (0.57 V, -40 C, +4.5 %) | 0.898 | yes |
| asap7 | ss | L | 0.849 (0.75 V, 125 C, +4.2 %) | 0.813 (0.75 V, 125 C, +4.1 %) | 0.884 (0.75 V, 125 C, +4.4 %) | 0.884 | yes |
| asap7 | ss | SL | 0.865 (0.75 V, 125 C, +4.3 %) | 0.823 (0.75 V, 125 C, +4.3 %) | 0.908 (0.49 V, -40 C, +4.5 %) | 0.908 | yes |
| ihp-sg13g2 | tt | lv | 0.140 (0.90 V, 105 C, -0.7 %) | 0.171 (1.40 V, 55 C, +0.9 %) | 0.179 (1.15 V, -20 C, +0.9 %) | 0.179 | yes |
| ihp-sg13g2 | tt | hv | 0.381 (3.60 V, 105 C, +1.9 %) | 0.402 (3.60 V, 105 C, +2.0 %) | 0.365 (3.60 V, 105 C, +1.8 %) | 0.402 | yes |
| sky130 | ff | svt | 0.246 (1.90 V, 125 C, +1.2 %) | 0.353 (1.40 V, 105 C, +1.8 %) | 0.472 (1.47 V, -40 C, +2.4 %) | 0.472 | yes |
| sky130 | ff | lvt | no fit | | | | no |
| sky130 | ff | hvt | 0.421 (1.95 V, -20 C, -2.1 %) | 1.141 (1.90 V, -40 C, +5.7 %) | 1.316 (1.47 V, -40 C, +6.6 %) | 1.316 | no |
| sky130 | ss | svt | 0.380 (1.62 V, -40 C, +1.9 %) | 0.436 (1.40 V, 55 C, +2.2 %) | 0.398 (1.62 V, -40 C, +2.0 %) | 0.436 | yes |
| sky130 | ss | lvt | 0.293 (1.90 V, 125 C, +1.5 %) | 0.382 (1.47 V, -40 C, -1.9 %) | 0.308 (1.95 V, -20 C, -1.5 %) | 0.382 | yes |
| sky130 | ss | hvt | 0.736 (1.62 V, -40 C, +3.7 %) | 0.916 (1.90 V, -40 C, +4.6 %) | 0.831 (1.78 V, 125 C, +4.2 %) | 0.916 | yes |
| ihp-sg13g2 | ff | lv | 0.128 (1.27 V, 105 C, +0.6 %) | 0.168 (1.40 V, 105 C, +0.8 %) | 0.144 (1.15 V, -20 C, +0.7 %) | 0.168 | yes |
| ihp-sg13g2 | ss | lv | 0.172 (1.21 V, 55 C, +0.9 %) | 0.175 (1.27 V, 55 C, +0.9 %) | 0.209 (1.15 V, -20 C, +1.0 %) | 0.209 | yes |

The sign-off figure `fo4.worst_error_ratio` is the worst over the published flavours of each corner: 0.760 on sky130 (hvt), 0.923 on ASAP7 tt (R), 0.957 on ff (R), 0.908 on ss (SL), and 0.179 on IHP at tt. At ff and ss it is 0.472 (svt) and 0.916 (hvt) on sky130 and 0.168 and 0.209 on IHP. The hv configurations judge hv with their kit's base flavours, 0.760 on sky130 (hvt, with hv at 0.433) and 0.402 on IHP (hv). Every flavour of every kit and process is published but two of sky130 at ff and ASAP7 L at ff:

- **sky130 hvt at ff** misses at 1.316, its tpLH sum 6.6 % long at 1.47 V and -40 C and its tpHL sum 5.7 % long at 1.90 V and -40 C, and the row `fit:sky130:hvt:ff` holds it back. Its left-out errors miss at every temperature but 85 C. The same flavour passes at tt (0.760) and ss (0.916), and its worst points there lie at -40 C too, so the law's temperature shape at the cold end is what limits hvt.
- **ASAP7 L at ff** passes its held-out points at 0.996 but misses between them at 1.008, its tpLH sum 5.0 % long at 0.51 V and -40 C, and the row `fit:asap7:L:ff` holds it back. Of the delay fits at other norms of the relative errors, none that ranks as well by the worst left-out training error meets it there (design review R54).
- **sky130 lvt at ff** has no fit. Its p device conducts 315 nA at VGS = 0 with 1.40 V on the drain at 85 C, and 969 nA at 125 C, past the constant current of 286 nA (100 nA times W/L), so the sweep, which starts at VGS = 0, can't place the constant-current VT at the training supplies and the drain lowering can't be measured. The row `fit:sky130:lvt:ff` holds it back, and a sweep that reaches below VGS = 0 is the fix (design review F30).

With least squares, in the `make full` run of 4ef39be, ASAP7 tt R (1.003), tt L (1.0003) and ff L (1.036) missed and were held back.

### ASAP7 near its limits

Every ASAP7 flavour still lands within a few percent of its allowance. With least squares the worst points were short of the direct run at 0.45 V and 105 C or at 0.80 V and -20 C, since with one alpha for all temperatures the law's slope in VDD is too steep when cold and too shallow when hot. The 16-norm fit trades those points against the ends of the held-out set, and the worst points now lie 4.4 to 5.0 % long, at -40 C and 0.49 or 0.57 V or at 125 C and 0.75 V. ASAP7 ff L reaches 0.996 at its held-out points and 1.008 between them, and is held back. R and L at tt pass at 0.92, and the other pairs at 0.88 to 0.96. A small change to the decks or the models can move a pair across, so we count these ratios as measured, not as settled.

Between the supplies, worst ratio over the 16 points of each flavour and process, from `asap7_devices` and `asap7_corners` in the clean-clone `make full CONFIGURATIONS="asap7_devices asap7_corners"` run of commit 8fded13 on 2026-12-22, on 2 cores, whose held-out ratios, left-out errors and fault catches are those of the run of a4f811e above. Every worst point lies at -40 C on the tpLH sum, where the held-out set's nearest supplies are 0.04 V away.

| process | R | L | SL |
| --- | --- | --- | --- |
| tt | 0.936 (0.55 V, +4.7 %) | 0.951 (0.51 V, +4.8 %) | 0.933 (0.47 V, +4.7 %) |
| ff | 0.980 (0.55 V, +4.9 %) | 1.008 (0.51 V, +5.0 %), not published | 0.943 (0.47 V, +4.7 %) |
| ss | 0.903 (0.55 V, +4.5 %) | 0.896 (0.55 V, +4.5 %) | 0.904 (0.47 V, +4.5 %) |

### One training temperature left out

The bench also refits each flavour five times, each time without one training temperature, and judges the left-out points as held-out ones. K at the left-out temperature comes from the line through its neighbours, extended past the ends at -40 and 125 C. The VT line keeps every swept temperature. This is a diagnostic, chooses nothing and gates nothing.

| kit | process | flavour | -40 C (K extended) | 0 C | 25 C | 85 C | 125 C (K extended) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| sky130 | tt | svt | 1.154 | 0.298 | 0.364 | 0.560 | 0.614 |
| sky130 | tt | lvt | 0.787 | 0.592 | 0.641 | 0.692 | 0.875 |
| sky130 | tt | hvt | 1.330 | 0.474 | 0.445 | 0.845 | 1.187 |
| sky130 | tt | hv | 0.807 | 0.287 | 0.278 | 0.431 | 0.738 |
| asap7 | tt | R | 1.177 | 0.666 | 0.626 | 0.790 | 1.007 |
| asap7 | tt | L | 1.133 | 0.518 | 0.567 | 0.713 | 1.064 |
| asap7 | tt | SL | 1.295 | 0.466 | 0.498 | 0.668 | 1.133 |
| asap7 | ff | R | 1.233 | 0.670 | 0.665 | 0.811 | 1.042 |
| asap7 | ff | L | 1.240 | 0.515 | 0.530 | 0.727 | 1.106 |
| asap7 | ff | SL | 1.375 | 0.467 | 0.476 | 0.683 | 1.175 |
| asap7 | ss | R | 1.123 | 0.677 | 0.614 | 0.791 | 1.040 |
| asap7 | ss | L | 1.109 | 0.583 | 0.601 | 0.721 | 1.010 |
| asap7 | ss | SL | 1.167 | 0.492 | 0.522 | 0.655 | 1.089 |
| ihp-sg13g2 | tt | lv | 0.437 | 0.207 | 0.204 | 0.253 | 0.298 |
| ihp-sg13g2 | tt | hv | 0.845 | 0.260 | 0.224 | 0.433 | 0.769 |
| sky130 | ff | svt | 0.879 | 0.213 | 0.161 | 0.484 | 0.699 |
| sky130 | ff | hvt | 1.817 | 1.148 | 1.033 | 0.875 | 1.011 |
| sky130 | ss | svt | 1.178 | 0.366 | 0.328 | 0.600 | 0.669 |
| sky130 | ss | lvt | 0.726 | 0.380 | 0.397 | 0.503 | 0.716 |
| sky130 | ss | hvt | 1.577 | 0.654 | 0.677 | 0.941 | 1.349 |
| ihp-sg13g2 | ff | lv | 0.357 | 0.166 | 0.171 | 0.269 | 0.359 |
| ihp-sg13g2 | ss | lv | 0.461 | 0.233 | 0.219 | 0.191 | 0.149 |

Every interior temperature stays inside the allowance, at 0.85 or less against 0.998 with least squares, but on sky130 hvt at ff, which misses at 0 and 25 C (1.148 and 1.033) and is not published. The misses are all at the ends, where K is extended, which the published tables never do, and the worst of them fell from 1.786 (sky130 hvt at -40 C) to 1.375 (ASAP7 ff SL at -40 C). Of the SS and FF pairs fitted since, sky130 hvt at ff reaches 1.817 at -40 C.

### Candidate temperature laws of alpha

With one alpha for all temperatures, ASAP7 tt R (1.003), tt L (1.0003) and ff L (1.036) missed their held-out points, and those three misses were known when the candidates below were listed. So the held-out points can't choose among them. We ranked the candidates on the training data alone, by the worst error of the fits with one training temperature left out, and kept the held-out points for the verdict (design review R54). A candidate is adopted only if every pair that passed still passes, each planted fault is still caught on every sky130 flavour, and both fit faults are caught by the published ASAP7 flavours at tt, ff and ss.

Each candidate was a change in a copy of the project at commit 1e40c49. The copy refit and played back every kit and process with `cellvtscale fo4`, and the fit faults on top of it, from one run cache. That cache was filled by `cellvtscale fo4` of the law as built in a clean clone of 1e40c49, and the replays simulated nothing. The law as built reproduced every held-out ratio and fault catch of the `make full` run of 4ef39be.

- **Least worst error.** alpha and K fitted to the least 16-norm of the relative training errors, which lies near their worst, starting from the least-squares fit.
- **Sweep shift.** alpha(T) from the saturation fit of the I-V sweep at each training temperature, over a window from that temperature's own VT plus a fixed overdrive up to the top supply, taken as a shift on the delay-fitted alpha from its value at 25 C. A prediction takes the shift linear between training temperatures, and the left-out fit takes it from the kept ones. An overdrive of 0.05 V was refused by the saturation fit on every sky130 and ASAP7 flavour, since VT stopped at the window's lower edge.
- **Both** together.

Worst left-out ratio over all five temperatures and worst held-out ratio over the flavours of each kit and process:

| candidate | sky130 tt | asap7 tt | asap7 ff | asap7 ss | ihp-sg13g2 tt |
| --- | --- | --- | --- | --- | --- |
| as built, least squares | 1.786 / 0.760 | 1.558 / 1.003 | 1.509 / 1.036 | 1.578 / 0.995 | 0.349 / 0.193 |
| least worst error | 1.330 / 0.760 | 1.295 / 0.923 | 1.375 / 0.996 | 1.167 / 0.908 | 0.437 / 0.179 |
| sweep shift, VT + 0.10 V | 2.284 / 1.026 | 1.441 / 1.041 | 1.380 / 1.181 | 1.367 / 0.999 | 0.321 / 0.238 |
| sweep shift, VT + 0.15 V | 2.311 / 1.042 | 1.529 / 1.091 | 1.482 / 1.230 | 1.452 / 1.049 | 0.289 / 0.219 |
| both, VT + 0.10 V | 1.522 / 0.967 | 1.151 / 0.870 | 1.377 / 0.982 | 1.114 / 0.826 | 0.637 / 0.278 |
| both, VT + 0.15 V | 1.541 / 0.979 | 1.218 / 0.906 | 1.447 / 1.016 | 1.201 / 0.881 | 0.547 / 0.263 |

The ranking statistic and the faults. A fault's catch ratio at an ASAP7 process is the largest held-out ratio under the fault over the flavours that the candidate publishes there.

| candidate | worst left-out | worst left-out at 0, 25 and 85 C | pairs published of 13 | lowest sky130 catch, kvt_sign / alpha_against_vdd | ASAP7 catch at tt, ff, ss, kvt_sign | ASAP7 catch at tt, ff, ss, alpha_against_vdd |
| --- | --- | --- | --- | --- | --- | --- |
| as built, least squares | 1.786 (sky130 hvt, -40 C) | 0.998 | 10 | 1.404 / 1.373 | 2.115, 4.757, 5.303 | 0.656, 2.705, 3.104 |
| least worst error | 1.375 (ASAP7 ff SL, -40 C) | 0.845 | 13 | 1.200 / 1.076 | 4.407, 4.116, 4.628 | 2.165, 2.131, 3.104 |
| sweep shift, VT + 0.10 V | 2.284 (sky130 hvt, -40 C) | 1.070 | 10 | 1.946 / 1.493 | 3.967, 3.746, 6.748 | 1.907, 1.726, 3.581 |
| sweep shift, VT + 0.15 V | 2.311 (sky130 hvt, -40 C) | 1.075 | 9 | 1.962 / 1.494 | 4.016, 3.795, 4.175 | 1.947, 1.762, 2.127 |
| both, VT + 0.10 V | 1.522 (sky130 hvt, 125 C) | 1.066 | 13 | 1.657 / 1.309 | 5.954, 5.103, 5.870 | 2.401, 2.397, 2.494 |
| both, VT + 0.15 V | 1.541 (sky130 hvt, 125 C) | 1.078 | 12 | 1.670 / 1.317 | 6.038, 3.432, 5.956 | 3.390, 1.291, 3.620 |

The least-worst-error fit ranks first on both left-out statistics, and it met every condition of adoption, so the delay fit now uses it (`fit.WORST_NORM`). It passes all 13 pairs at their held-out points, ASAP7 ff L by the thinnest margin (0.996), and ff L is held back for its miss between the supplies (section Results). The sweep shift measures a real change of alpha with temperature (on ASAP7 -0.07 to -0.10 at -40 C and +0.10 to +0.17 at 125 C against 25 C), and it brings ASAP7 L and SL to about half their allowance, but it extrapolates badly on ASAP7 R and sky130 hvt, whose windows start far above threshold. ASAP7 SL lets the alpha fault through under every candidate but the sweep shift alone (0.65 to 0.93), so the ASAP7 configurations catch that fault through R and L.

## Planted faults

Each fault is a patch in `tests/faults/`, planted by `signoff run` in a copy of the project with the same pending list. `sky130_devices` plants all three, and `asap7_devices`, `asap7_corners`, `sky130_corners` and `sg13g2_corners` plant the two fit faults. The figures are each fault run's own bench log (`build/signoff/CONFIGURATION/faults/NAME/run/spec/fo4/CORNER/command.log`) in the clean-clone `make full` run of commit a4f811e on 2026-12-21, on 6 cores beside a 2-core CI run, and for the two corner configurations of sky130 and IHP in the rerun of 347030d from the cache of the clean-clone `make full` run of fdded8f. Every copy of the fit faults refit from the run cache and printed `cache_misses = 0`.

| patch | svt | lvt | hvt | caught by spec fo4_heldout |
| --- | --- | --- | --- | --- |
| kvt_sign (kVT sign flipped) | 2.375 | 1.200 | 3.265 | yes, at 3.265 |
| alpha_against_vdd (alpha against VDD in the step term) | 1.160 | 1.076 | 2.586 | yes, at 2.586 |

The third patch, mixvt_swap, puts VTL and VTH with their powers in each other's place in the call of Equation 7, so each device's VTL units get the VTH fraction. Spec mixvt_match must fail. In the `make full` run of 4ef39be (`faults/mixvt_swap/run/spec/mixvt/tt/command.log`, two match runs simulated afresh and the rest from the cache) it failed at 81.5 of the allowance, with these worst differences per target, and the midpoint of the paper's setting, where the two fractions lie close, moved only 2.28 %:

| setting | -0.05 V | midpoint | +0.05 V |
| --- | --- | --- | --- |
| paper | tpHL 15.95 % | tpLH 2.28 % | tpHL 8.69 % |
| leakage | tpHL 2.59 % | power 144.37 % | power 407.53 % |

At -0.05 V in the leakage setting the fractions are 0.54 and 0.51 or so, so the swap barely moves that target either.

Every sky130 flavour catches both faults on its own. The lowest catch ratio is lvt's 1.076 under alpha_against_vdd, against svt's 1.373 with least squares, so the 16-norm fit catches the faults with a smaller margin than least squares did.

| configuration and process | kvt_sign R, L, SL | alpha_against_vdd R, L, SL | caught by spec fo4_heldout |
| --- | --- | --- | --- |
| asap7_devices, tt | 4.407, 2.775, 1.901 | 2.165, 1.020, 0.678 | both, at 4.407 and 2.165 |
| asap7_corners, ff | 4.116, 2.578, 1.745 | 2.131, 0.999, 0.647 | both, at 4.116 and 2.131 |
| asap7_corners, ss | 4.628, 2.991, 2.038 | 3.104, 1.086, 0.695 | both, at 4.628 and 3.104 |

SL does not catch alpha against VDD. Its VT of 0.15 V is small next to the supplies, so VDD and VDD - VT give nearly the same law. Now that R is published at every process, it catches that fault in both ASAP7 configurations, as L does at tt and ss. `sg13g2_devices` plants no fault. A probe of its lv flavour at tt with each patch on the adopted fit in a copy, from the replay's cache at 1e40c49, gave 2.581 for kvt_sign and 1.320 for alpha_against_vdd.

The sky130 and IHP corners, with the ratios of the published flavours:

| configuration and process | kvt_sign | alpha_against_vdd | caught by spec fo4_heldout |
| --- | --- | --- | --- |
| sky130_corners, ff | svt 2.176 | svt 1.261 | both, at 2.176 and 1.261 |
| sky130_corners, ss | svt 2.645, lvt 1.171, hvt 4.676 | svt 1.417, lvt 0.914, hvt 3.193 | both, at 4.676 and 3.193 |
| sg13g2_corners, ff | lv 2.242 | lv 0.992 | kvt_sign only |
| sg13g2_corners, ss | lv 2.952 | lv 2.783 | both, at 2.952 and 2.783 |

At ff only svt is published on sky130, and it catches both faults alone. A configuration catches a fault where any of its corners fails the spec row, so both corner configurations catch both faults. IHP lv at ff lets the alpha fault through at 0.992, and sky130 lvt at ss at 0.914.

## Temperature inversion

For each flavour and process we look for the supply where the FO4 chain is as slow at -40 C as at 125 C. Below it the cold chain is the slower, above it the hot one. `cellvtscale inversion --kit KIT [--process P] [--flavour F]` finds it on direct runs and on the fitted law, and writes `build/KIT/PROCESS/inversion.csv` with a plot beside it, `inversion.png`.

- **Scan.** One deck runs the chain cold and hot at 8 supplies, from VT(-40 C) + 0.1 V of the flavour's higher threshold (on its line at 50 mV) up to the top training supply. Each point's window comes from the fit's predicted chain delay, the slower of cold and hot, and is doubled at most twice while an edge is late.
- **Bisection.** A second deck takes the bracket around the one sign change of cold less hot and halves it ten times inside ngspice's control loop, so the models load once. Each step runs the chain cold and hot at the middle of the bracket, prints its decision, and keeps the half whose ends differ in sign. Its window is the longer of the fit's prediction and the scan's chain at the bracket's low end, where the chain is slowest. ngspice carries the middle and each chain delay as strings of six significant digits. The study replays the deck's runs, checks each middle to 1e-5 of the supply, and checks each decision against its own measured difference wherever that lies beyond the rounding. The direct supply is the middle of the last bracket, 1/1024 of a scan step wide (0.05 to 0.16 mV).
- **Per edge.** The tpHL and tpLH sums alone cross where their cold and hot values meet, linear between the nearest runs of opposite sign among the scan and bisection runs, and on the fitted law alone.
- **Fit.** The same equation is solved on the fitted law with scipy's brentq, above the same floor, after a grid of 400 supplies finds the sign change. Supplies where the law has no solution are left out of the grid. A fitted value outside the training supplies is marked extrapolated, for the chain and for each edge.
- A scan with no sign change, or more than one, gives no direct value. The bench prints the scanned values, and such a flavour goes on the pending list with that reason. Where an edge or the fit has no single crossing, the report gives the count of crossings instead of a supply.

Each device configuration runs this as a second bench, `inversion`, which prints `inversion_FLAVOUR_direct_V` and `inversion_FLAVOUR_fit_V` for stretch rows that gate nothing. The planted faults run only the fo4 bench.

The figures come from the device configurations of the clean-clone `make full` run of commit a4f811e on 2026-12-21, on 6 cores beside a 2-core CI run, ASAP7's ff and ss from `asap7_corners`, the hv rows from the hv configurations of the run of d70183b, and the sky130 and IHP rows at ff and ss from the corner configurations of the clean-clone `make full` run of fdded8f (bench logs `build/signoff/CONFIGURATION/spec/inversion/CORNER/command.log`, reports beside them under `KIT/PROCESS/inversion.csv`, runs under `runs/inversion_scan/` and `runs/inversion/`). The direct supplies are those of the run of 4ef39be to the last digit, since the decks did not change. The fitted ones moved with the 16-norm fit.

| kit | process | flavour | direct (V) | fitted (V) | fitted less direct (mV) | extrapolated | tpHL direct, fitted (V) | tpLH direct, fitted (V) | slowest at the floor, at the top |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130 | tt | svt | 1.7194 | 1.7184 | -1.0 | no | 1.520, 1.479 | none, none | -40 C, 125 C |
| sky130 | tt | lvt | 0.9282 | 0.8381 | -90.0 | yes | 0.841, none | 1.188, 1.196 | -40 C, 125 C |
| sky130 | tt | hvt | 1.8516 | 1.8444 | -7.2 | no | 1.674, 1.730 | none, 1.918 | -40 C, 125 C |
| sky130 | tt | hv | 1.6172 | 1.8085 | 191.3 | yes | 1.640, 1.739 | 1.597, 1.867 | -40 C, 125 C |
| sky130 | ff | svt | 1.8120 | 1.7703 | -41.7 | no | 1.504, 1.430 | none, none | -40 C, 125 C |
| sky130 | ff | hvt, not published | 1.6197 | 1.6614 | 41.6 | no | 1.543, 1.515 | 1.810, 1.760 | -40 C, 125 C |
| sky130 | ss | svt | 1.7248 | 1.7524 | 27.6 | no | 1.552, 1.555 | none, 1.947 | -40 C, 125 C |
| sky130 | ss | lvt | 1.0248 | 0.8886 | -136.2 | yes | 0.981, none | 1.246, 1.257 | -40 C, 125 C |
| sky130 | ss | hvt | 1.8275 | 1.8331 | 5.6 | no | 1.726, 1.836 | none, 1.832 | -40 C, 125 C |
| asap7 | tt | R | 0.5190 | 0.5380 | 18.9 | no | 0.514, 0.528 | 0.528, 0.548 | -40 C, 125 C |
| asap7 | tt | L | 0.4614 | 0.4973 | 36.0 | no | 0.457, 0.488 | 0.466, 0.505 | -40 C, 125 C |
| asap7 | tt | SL | 0.4003 | 0.4569 | 56.6 | no | 0.399, 0.451 | 0.402, 0.461 | -40 C, 125 C |
| asap7 | ff | R | 0.5156 | 0.5347 | 19.1 | no | 0.513, 0.524 | 0.519, 0.545 | -40 C, 125 C |
| asap7 | ff | L | 0.4582 | 0.4943 | 36.1 | no | 0.457, 0.482 | 0.460, 0.505 | -40 C, 125 C |
| asap7 | ff | SL | 0.3970 | 0.4544 | 57.5 | no | 0.398, 0.443 | 0.396, 0.464 | -40 C, 125 C |
| asap7 | ss | R | 0.5203 | 0.5384 | 18.1 | no | 0.513, 0.527 | 0.532, 0.550 | -40 C, 125 C |
| asap7 | ss | L | 0.4622 | 0.4973 | 35.1 | no | 0.453, 0.488 | 0.473, 0.506 | -40 C, 125 C |
| asap7 | ss | SL | 0.4014 | 0.4566 | 55.2 | no | 0.395, 0.451 | 0.408, 0.461 | -40 C, 125 C |
| ihp-sg13g2 | tt | lv | 1.0969 | 1.0950 | -1.9 | no | 1.135, 1.119 | 1.070, 1.071 | -40 C, 125 C |
| ihp-sg13g2 | tt | hv | 1.0327 | 1.2146 | 181.9 | yes | 1.015, 1.157 | 1.054, 1.266 | -40 C, 125 C |
| ihp-sg13g2 | ff | lv | 1.0724 | 1.0721 | -0.4 | no | 1.091, 1.085 | 1.059, 1.059 | -40 C, 125 C |
| ihp-sg13g2 | ss | lv | 1.0886 | 1.0861 | -2.5 | no | 1.117, 1.108 | 1.063, 1.065 | -40 C, 125 C |

Every flavour shows one sign change, and the chain is slower cold at the floor and hot at the top. "none" in the edge columns is no crossing up to the top supply. On sky130 svt the tpLH sum is still slower cold there, and on hvt it is in the direct runs while the fit crosses at 1.918 V. The direct supply lies inside the training supplies on sky130 svt and hvt, ASAP7 R and L and IHP lv. sky130 lvt (0.928 V) and ASAP7 SL (about 0.40 V) invert below them. The fitted law lands within 10 mV on sky130 svt and hvt and within 2 mV on IHP lv. On ASAP7 it lands 18 to 58 mV high, the more so the lower the threshold, and up to 6 mV nearer than with least squares (ss SL moved 0.1 mV the other way). There the law's shape near threshold, which also limits the held-out playback, sets the fitted crossing. On sky130 lvt the fit extrapolates 0.54 V under its lowest training supply and lands 90 mV low, against 67 mV with least squares, and its tpHL sum no longer crosses. Both hv flavours show one sign change, below their training supplies, at 1.617 V on sky130 and 1.033 V on IHP, where their scans start near 1.12 and 0.81 V. Their fits extrapolate 0.9 and 1.5 V under their lowest training supply of 2.70 V and land 191 and 182 mV high, so an hv inversion supply from the fit is not to be used. At ff and ss every flavour shows one sign change too. sky130 lvt at ff has no fit and so no scan, since the scan's floor and windows come from the fit. The fitted law lands within 42 mV on sky130 svt and hvt and within 3 mV on IHP lv at every process, and on sky130 lvt at ss it extrapolates and lands 136 mV low, as at tt. The direct supply moves by less than a process spread would suggest. On IHP lv it lies at 1.072, 1.097 and 1.089 V at ff, tt and ss, and on sky130 svt at 1.812, 1.719 and 1.725 V, so ff inverts highest on svt, while on hvt ff inverts lowest (1.620 V at ff against 1.852 and 1.828 V).

The ranking across processes comes from `cellvtscale corners` (below). The architecture's probes put the inversion near 1.7 V for sky130 svt and near 0.52, 0.46 and 0.40 V for ASAP7 R, L and SL at tt, which the direct runs match.

### Slowest and fastest corner across processes

A bench sees one process, so the ranking across processes is a command outside sign-off. `cellvtscale corners --kit KIT` reads the fitted tables of every process under `build/KIT/PROCESS/fit/`, leaves out the pairs that `signoff/pending` holds back, and names per flavour and supply the slowest and fastest process and temperature by the fitted chain delay, over the eight temperatures and every training and held-out supply. It writes `build/KIT/corners.csv`. The figures below come from the committed samples laid out in that form, which the `make full` run of fdded8f found equal to its tables. sky130 hvt at ff and lvt at ff are held back, so their rows rank tt and ss only.

| kit | flavour | slowest at the lowest supply | slowest at the top supply | slowest moves between | fastest at the lowest, at the top supply |
| --- | --- | --- | --- | --- | --- |
| sky130 | svt | ss -40 C, 1554.5 ps at 1.40 V | ss 125 C, 754.6 ps at 1.95 V | 1.70 and 1.78 V | ff 125 C, ff -40 C |
| sky130 | lvt | ss 125 C, 1864.1 ps at 1.40 V | ss 125 C, 1284.1 ps at 1.95 V | nowhere | tt -40 C, tt -40 C |
| sky130 | hvt | ss -40 C, 2305.7 ps at 1.40 V | ss 125 C, 877.5 ps at 1.95 V | 1.78 and 1.85 V | tt 125 C, tt 0 C |
| ihp-sg13g2 | lv | ss -40 C, 2304.3 ps at 0.90 V | ss 125 C, 749.1 ps at 1.40 V | 1.025 and 1.15 V, through ss 55 C at 1.09 V | ff 125 C, ff -40 C |

On sky130 svt and hvt and on IHP lv the slowest corner is ss at -40 C below the inversion supply and ss at 125 C above it, where ss at -40 C and ss at 125 C trade places (design review R62). The turn lies between the two listed supplies around the ss inversion supply, 1.725 V direct on svt and 1.828 V on hvt. sky130 lvt inverts below its supplies, so ss at 125 C is slowest throughout. The test of the command holds the svt turn to the fitted ss root on the committed samples.

As a second method we ranked the direct chain delays of the held-out playback at the held-out supplies, where all eight temperatures are simulated, over the published pairs of each process: the tt reports of the clean-clone CI run of fdded8f and the ss and ff reports of its `make full` run. The direct runs name the same slowest corner as the fits at all 16 flavour and supply pairs, and the same fastest at 14. The two others lie at 1.78 V, near the inversion, where the fastest corners are within 0.5 % of each other.

| kit | flavour | supply (V) | fastest, direct | fastest, fitted | the fitted one's direct delay over the fastest |
| --- | --- | --- | --- | --- | --- |
| sky130 | svt | 1.78 | ff 55 C, 633.7 ps | ff 25 C | 634.3 ps, +0.09 % |
| sky130 | hvt | 1.78 | tt 85 C, 842.2 ps | tt 25 C | 846.0 ps, +0.45 % |

## Mixed fingers

A threshold between sky130's VTL and VTH can be realized by putting low- and high-threshold fingers in parallel, with widths from Equation 7 of "Achieving Continuous VT Performance in a Dual VT Process" (Section 3.2). `cellvtscale mixvt --kit sky130 [--target DVT]` builds such an inverter and simulates it against a single inverter at the target threshold. The device configuration runs it as the bench `mixvt`, and the spec row `mixvt_match` bounds its worst difference at 5 %.

- **Unit devices.** Every device is built from parallel copies of one nfet_01v8 or pfet_01v8 of 0.5 um by 0.15 um, placed as one instance with `m`, 20 units in an n device and 30 in a p device. So every finger and the target share one model card and one bin, since the card is binned by width.
- **Shift.** A threshold is set with `delvto` on the BSIM4 instance inside the kit's subcircuit, added to the kit's own value by `alter`. The shift is defined on |VT|, and `RAISES_VT` in `cellvtscale/mixvt.py` holds its sign per polarity: a positive delvto raises the nfet's |VT| and lowers the pfet's. `reset` drops every alter, so the sweep deck sets the shifts again after each one. VTL and VTH are the unit device's |VT| shifted by -0.10 and +0.10 V, and the targets lie at VTL + 0.05 V, the midpoint and VTH - 0.05 V.
- **Checks that the shift took.** The unit sweep holds each device at no shift and at +0.1 V, and its constant-current VT must move by the shift within a quarter of it. Every inverter run reads BSIM4's `vth` of each finger where the finger is off, the n fingers with the input low and the p fingers with it high, and each must lie its shift away from the unshifted inverter's of the same run, within the same quarter. The pfet's constant-current VT moves 12 % short of the delvto at 125 C, so the check tells a shift that took from one that did not, and no more.
- **Law.** VT and alpha of Equation 7 come from the saturation fit of the unshifted unit device's diode sweep at each setting's temperature, over the window that the flavour fits use. Each device gets its own fractions from its own law, and both use the inverter's power.
- **Power.** Each single inverter drives a fanout-of-four load of four unshifted inverters of the same size. Leakage is the supply current of two operating points, input low and input high, and we take the input to rest half the time in each state. The switching energy is the supply energy of one transient with one rise and one fall, less the charge that the load took on the rising output times VDD and less the leakage over the run. Power is activity times frequency times that energy, plus leakage, where activity is the share of clock cycles in which the output rises and falls once. Equation 7 reads power per unit width, and since every single inverter has the same width the ratios are those of the inverters' power.
- **Settings.** The paper's setting is activity 0.05 at 1 GHz and 25 C. There sky130's power is almost all switching, VTL's and VTH's powers differ by about 6 %, Equation 7's denominator is negative, and the fractions come close to a plain split of the width. The leakage-weighted setting is activity 1e-4 at 1 GHz and 125 C, where leakage sets the power and the denominator is positive.
- **Window.** A target is realizable when both fractions are zero or more. With a positive denominator this is Equations 8 and 9 of Section 3.3 as written, and with a negative one they read the other way round. A target outside VTL to VTH, or outside the window, is refused with its reason before any run of the match.
- **Rounding.** Each fraction of a device's units is rounded down or up, and of the candidate pairs we keep the one whose worse error of Equation 6, drive or power against the single device's, is least, the nearest rounding first among equals. A finger of zero units is left out. In a probe before this rule, nearest rounding alone left 5.4 % of power at VTH - 0.05 V in the leakage setting, where two VTL units of the n device carry half the power. The report `build/sky130/tt/mixvt/report.csv` gives each fraction, the units, the rounding and the errors it leaves.
- **Match.** The mixed inverter and the single inverter at the target run in the same transient with the same load, the same input ramp of 0.1 ns and the same supply. The figure is the worst of the tpHL, tpLH and power differences over the targets and settings, as a share of 5 %.

The bench `mixvt` of `sky130_devices` gave these matches in the clean-clone `make full` run of commit 4ef39be on 2026-12-21, on 6 cores beside a 2-core CI run, and the CI run of the same commit wrote the same report. Delays are tpHL and tpLH under the fanout-of-four load, power is per inverter at the setting, and the width is the mixed inverter's total against the single one's 25 um:

| setting | target | n units VTL + VTH | p units VTL + VTH | width (um) | tpHL mixed, single (ps) | tpLH mixed, single (ps) | power mixed, single (nW) | worst difference | ratio |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| paper | -0.05 V | 17 + 2 | 25 + 4 | 24 | 47.55, 48.21 | 71.87, 72.16 | 2445.64, 2479.90 | power 1.38 % | 0.276 |
| paper | +0.00 V | 12 + 7 | 17 + 12 | 24 | 50.61, 51.33 | 76.29, 76.34 | 2387.84, 2429.83 | power 1.73 % | 0.346 |
| paper | +0.05 V | 6 + 14 | 9 + 20 | 24.5 | 53.58, 54.68 | 81.65, 81.14 | 2394.04, 2413.31 | tpHL 2.02 % | 0.404 |
| leakage | -0.05 V | 11 + 10 | 16 + 16 | 26.5 | 54.04, 52.68 | 65.82, 65.42 | 287.57, 289.55 | tpHL 2.59 % | 0.518 |
| leakage | +0.00 V | 5 + 16 | 8 + 24 | 26.5 | 58.25, 56.07 | 69.07, 68.48 | 169.47, 165.35 | tpHL 3.88 % | 0.775 |
| leakage | +0.05 V | 2 + 18 | 3 + 28 | 25.5 | 62.19, 59.82 | 72.71, 71.98 | 94.15, 90.89 | tpHL 3.98 % | 0.795 |

Its worst ratio was 0.795, where the mixed inverter's tpHL at VTH - 0.05 V in the leakage setting is 3.98 % slow, against the bound of 1.0. The same run's fractions of Equation 7, the rounding of each in units, and the errors of Equation 6 that the rounding leaves by the law:

| setting | target | n fractions VTL, VTH | n rounding (units) | p fractions VTL, VTH | p rounding (units) | n drive, power error | p drive, power error |
| --- | --- | --- | --- | --- | --- | --- | --- |
| paper | -0.05 V | 0.8451, 0.1276 | +0.10, -0.55 | 0.8105, 0.1645 | +0.69, -0.94 | -1.78, -2.18 % | -0.02, -0.67 % |
| paper | +0.00 V | 0.6151, 0.3517 | -0.30, -0.03 | 0.5720, 0.3977 | -0.16, +0.07 | -1.85, -1.77 % | -0.42, -0.33 % |
| paper | +0.05 V | 0.3224, 0.6565 | -0.45, +0.87 | 0.2938, 0.6870 | +0.19, -0.61 | +1.39, +1.96 % | -1.10, -1.37 % |
| leakage | -0.05 V | 0.5390, 0.5145 | +0.22, -0.29 | 0.5382, 0.5223 | -0.15, +0.33 | -0.05, +1.63 % | +0.39, -0.64 % |
| leakage | +0.00 V | 0.2575, 0.8037 | -0.15, -0.07 | 0.2567, 0.8123 | +0.30, -0.37 | -1.17, -2.34 % | +0.06, +2.61 % |
| leakage | +0.05 V | 0.0916, 0.9483 | +0.17, -0.97 | 0.0911, 0.9536 | +0.27, -0.61 | -3.55, +1.95 % | -0.81, +3.73 % |

The paper's setting gives negative denominators and the leakage-weighted one positive ones, as the architecture expected. At the paper's setting the mixed devices are 0.5 to 1 um narrower than the single one, and at the leakage setting 0.5 to 1.5 um wider. The unit devices' VT and alpha in the same run were n 0.8013 V and 1.210 at 25 C, 0.7573 V and 1.191 at 125 C, p 0.7505 V and 1.583 at 25 C, 0.5929 V and 1.571 at 125 C. The +0.1 V shift moved the constant-current VT by 102.0 and 102.3 mV on the n device and by 92.1 and 88.1 mV on the p device.

The threshold shift survey, `cellvtscale shift-survey --kit KIT`, alters each kit's shift parameter on one n and one p device of the base flavour by +0.1 at VGS = VDS = VDD and reads the current before and after. Each kit's parameter moves both devices' current, with its own sign convention:

| kit | device | parameter | current before (uA) | after (uA) | change | sense of +0.1 |
| --- | --- | --- | --- | --- | --- | --- |
| sky130 | svt n | delvto | 295.3 | 256.9 | -13.00 % | raises abs(VT) |
| sky130 | svt p | delvto | 183.3 | 204.5 | +11.56 % | lowers abs(VT) |
| asap7 | R n | delvtrand | 107.4 | 136.4 | +26.96 % | lowers abs(VT) |
| asap7 | R p | delvtrand | 95.3 | 122.1 | +28.06 % | lowers abs(VT) |
| ihp-sg13g2 | lv n | delvto | 289.5 | 227.6 | -21.40 % | raises abs(VT) |
| ihp-sg13g2 | lv p | delvto | 236.4 | 186.9 | -20.96 % | raises abs(VT) |

IHP's subcircuit sets the PSP instance's delvto to 0, and an `alter` after the load overrides it. So every kit on this machine has a usable shift, though the study itself runs on sky130 alone. The figures are from one run of `cellvtscale shift-survey` a kit on the tree of commit 509c796, which CI does not run.

## Short-circuit share

`cellvtscale shortcircuit --kit sky130` separates the short-circuit energy of the lvt and hvt inverters of the FO4 chain from their switching energy, and sets the measured reduction from lvt to hvt beside the Veendrick cube of "Short-circuit power dependency on threshold voltage in multi-threshold processes" (Sections 3 and 4). The device configuration runs it as the bench `shortcircuit`, and its stretch rows gate nothing.

- **Inverters.** Each flavour's inverter is the chain's: lvt pairs nfet_01v8_lvt with the 0.35 um pfet_01v8_lvt, and hvt pairs the svt nfet with pfet_01v8_hvt. It drives four copies of itself, as a chain stage does, at each training supply at 25 C.
- **Input ramps.** The ramps are the chain's own: the mean full-swing input ramp of the flavour's training chain at that supply and 25 C, taken apart for the stages whose input rises and those whose input falls, and four times those. The study fits the look-up tables from the same sweeps and training chains as the fo4 bench, svt's chain included since beta needs it, and reads the ramps from those chains' stages, so in a sign-off run the run cache serves them where that bench has run them already. So each flavour sees its own ramps, as it would in place, and the report gives them.
- **Split.** Each device's drain meets the output through its own 0 V source. On the rising input the p device turns off, and the short-circuit energy is VDD times the charge through its drain over the edge's window, less the leakage through it before the edge over the same time. The falling input does the same with the n device. The window runs from the start of the ramp for the longer of 2 ns and four ramps after it. Switching energy is the supply energy of both windows less the leakage and less both short-circuit energies, and the share is short-circuit over short-circuit plus switching.
- **Second method.** The supply energy of both windows, less the leakage, less C VDD^2 with C VDD the charge that the load took through its own 0 V source as the output rose.
- **Estimate.** The Veendrick cube (VDD - VTn - |VTp|)^3 takes both thresholds from the look-up tables that the study fits from the same runs, at the supply and 25 C. Where VDD - VTn - |VTp| is zero or less the cube is zero, and the report says so. The estimated reduction is one less the ratio of the hvt cube to the lvt cube, and the measured one is one less the ratio of the short-circuit energies.

The drain charge of the device that turns off holds its drain junction and gate-drain charge beside the channel's short-circuit current, so the split reads more short-circuit energy than the channel carries, and the more so the faster the ramp. This stands on `signoff/pending` as `review:shortcircuit_drain_charge`.

The bench `shortcircuit` of `sky130_devices` gave these figures per supply and ramp, with each flavour's chain ramps at 25 C, in the clean-clone `make full` run of commit 4ef39be on 2026-12-21, on 6 cores beside a 2-core CI run. The CI run of the same commit wrote the same report.

| supply | ramps | lvt ramps rise, fall (ps) | lvt short-circuit, switching (fJ) | lvt share | hvt ramps rise, fall (ps) | hvt short-circuit, switching (fJ) | hvt share | reduction measured | reduction by the cube |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1.40 V | 1x | 314, 148 | 2.441, 24.06 | 9.2 % | 294, 108 | 1.953, 15.01 | 11.5 % | 20.0 % | 100.0 % (the hvt cube is zero) |
| 1.40 V | 4x | 1257, 591 | 3.736, 24.06 | 13.4 % | 1175, 432 | 1.600, 15.01 | 9.6 % | 57.2 % | 100.0 % (the hvt cube is zero) |
| 1.55 V | 1x | 281, 137 | 3.236, 30.32 | 9.6 % | 229, 94 | 2.370, 18.98 | 11.1 % | 26.8 % | 98.9 % |
| 1.55 V | 4x | 1124, 549 | 6.330, 30.31 | 17.3 % | 915, 375 | 1.918, 18.98 | 9.2 % | 69.7 % | 98.9 % |
| 1.70 V | 1x | 258, 131 | 4.260, 37.30 | 10.3 % | 193, 86 | 2.813, 23.42 | 10.7 % | 34.0 % | 94.3 % |
| 1.70 V | 4x | 1032, 522 | 10.238, 37.30 | 21.5 % | 770, 344 | 2.343, 23.42 | 9.1 % | 77.1 % | 94.3 % |
| 1.85 V | 1x | 243, 126 | 5.577, 45.01 | 11.0 % | 171, 82 | 3.304, 28.34 | 10.4 % | 40.8 % | 88.2 % |
| 1.85 V | 4x | 970, 503 | 15.833, 45.02 | 26.0 % | 685, 327 | 3.047, 28.34 | 9.7 % | 80.8 % | 88.2 % |
| 1.95 V | 1x | 235, 123 | 6.659, 50.56 | 11.6 % | 162, 80 | 3.676, 31.87 | 10.3 % | 44.8 % | 84.0 % |
| 1.95 V | 4x | 942, 493 | 20.704, 50.57 | 29.0 % | 647, 320 | 3.821, 31.87 | 10.7 % | 81.5 % | 84.0 % |

The second method agreed with the split within 0.25 % at every point of both flavours. The measured reduction grows with the supply and with the ramp, from 20 % at 1.40 V to 45 % at 1.95 V at the chain's ramps and from 57 to 82 % at four times them, while the cube gives 84 to 100 %. At 1.40 V the hvt cube is zero, since VTn + |VTp| lies above the supply, yet the split reads an hvt share of 11.5 %. The hvt inverter's share stays between 9 and 12 % at every supply and ramp, while lvt's grows from 9 to 29 %, which is the drain charge that the split counts beside the channel's. The paper's 36 % measured against its 40 % estimate compares a long-length device with a high-threshold one, and ours compares two threshold flavours in place, each at its own chain's ramps, so the hvt inverter sees ramps 6 to 35 % shorter than lvt's.

## Run times

We timed single decks on one core with an empty run cache, by `CELLVTSCALE_JOBS=1 taskset -c N cellvtscale fo4 --kit KIT --process tt [--flavour F]` on a copy of the tree. One flavour still runs the training chains of all base flavours, because beta needs them. Two ASAP7 training decks, L and SL, were run again alone with ngspice under `taskset`, and took 133 and 44 s.

| kit | deck | points | time on one core | a point |
| --- | --- | --- | --- | --- |
| sky130 | I-V sweep, each flavour | 25 sweeps of 196 points | 8 to 9 s | |
| sky130 | FO4 training, each flavour | 25 | 36 to 38 s | 1.2 s after an 8 s load |
| sky130 | FO4 held-out, svt | 47 | 74 s | 1.4 s |
| asap7 | I-V sweep, each flavour | 25 sweeps of 81 points | under 1 s | |
| asap7 | FO4 training, R and SL | 25 | 43 and 44 s | 1.7 s |
| asap7 | FO4 training, L | 25 | 126 s, and 133 s run alone | 5.3 s |
| asap7 | FO4 held-out, R | 47 | 82 s | 1.7 s |
| ihp-sg13g2 | I-V sweep, lv | 25 sweeps of 141 points | under 1 s | |
| ihp-sg13g2 | FO4 training, lv | 25 | 53 s | 2.1 s |
| ihp-sg13g2 | FO4 held-out, lv | 47 | 99 s | 2.1 s |

The sky130 figures are from the earlier decks, which reset only when the temperature changed. With a reset at every point the sky130 sign-off spec step took 61 s on 8 cores in this landing's CI run, against 65 s before. The whole IHP bench took 159 s on one core, about 3 core-minutes, which is the budget's IHP row. We did not time ASAP7's held-out decks of L and SL alone. At the training rates an ASAP7 process takes about 11 core-minutes, most of it in L, and the three about 32, inside the budget's 36. We have not found why L's points take three times as long as R's and SL's with the same windows and steps.

In the clean-clone CI run on 2 cores (`taskset -c 0,1`) before the inversion benches were added, the ASAP7 sign-off spec step took 611 s, about 20 core-minutes for its three corners, and IHP's took 101 s. The whole run took 886 s. With the inversion benches, the clean-clone CI run on 8 cores took 77 s for sky130's spec step, 412 s for ASAP7's and 171 s for IHP's, against 56 to 61, 207 and 94 s without them. signoff starts a configuration's two benches together, and in that run the inversion bench ran the sweeps and training chains a second time instead of taking them from the run cache (12 cache misses a corner where 6 are its own). Now the first process to need a deck claims its cache key, and a second one waits for the entry instead of running the deck again. A claim names its process, so a waiter whose holder has died runs the deck itself, and a waiter gives up after 1800 polls a second apart. The CI time of each landing is recorded in its closing note.
