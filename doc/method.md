# Method notes: alpha-power fits and FO4 playback

## Design

We fit one delay law per threshold flavour and judge it only at operating points that never entered the fit. A chain stage's delay is its step-input delay plus a share of the delay of the stage that drives it, because that stage sets its input ramp (Sakurai and Newton, the ramp-input delay):

    step(edge) = K(T) * VDD / (VDD - VT(T))^alpha
    VT(T)      = VT0 + kVT * (T - 25 C)
    K(T)       = one value per training temperature, linear between them
    tpHL       = step(n) + beta * (1/2 - (1 - VTn/VDD) / (1 + alpha_n)) * tpLH
    tpLH       = step(p) + beta * (1/2 - (1 - VTp/VDD) / (1 + alpha_p)) * tpHL

The last two lines are solved together at each point. A point where the product of the two slope coefficients reaches 1 has no solution and is refused. beta is the ratio of a stage's full-swing input ramp to the delay of the stage that drives it. It is measured on the chains, never fitted.

The training and held-out points are the specification's, read from `spec/operating_points.toml`. On sky130 that is 25 training points and 47 held-out points per flavour.

## Decks

- **I-V sweep** (`cellvtscale/templates/iv_sweep.sp.j2`). One deck per flavour holds three copies of each device, biased at VDS = 50 mV, diode-connected and at a drain source that steps through the training supplies. VGS runs from 0 to the top training supply in 10 mV steps. The p devices see the negative of each n bias through controlled sources, so one `dc` sweep serves both. Each temperature starts with `reset` and `option temp`.
- **FO4 chain** (`cellvtscale/templates/fo4_chain.sp.j2`). Two drivers, ten measured stages and two loaded end stages. Each of these 14 inverters drives the next one and three more copies of itself, 56 inverters in all, each a real instance. A ramp drives the first driver. The deck saves only the eleven nodes n0 to n10 and measures them with `meas tran` in its `.control` loop.

Each point's window is sized from the swept drive current, `C * VDD / I`, with C the kit's window capacitance (10 fF on sky130) and I the harmonic mean of the n and p diode currents at VGS = VDD. The maximum step is 1/40 of that stage estimate. The window never depends on the fit, so a planted fault that changes the fit leaves every deck, and so every cache entry, as it was.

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

VT at each training temperature comes from `Idsat = B (VGS - VT)^alpha`, fitted with lmfit to the diode-connected sweep. The window runs from the larger of half the top training supply and the device's constant-current VT plus 0.2 V, up to the top supply. The constant-current VT is the VGS at 100 nA times W/L on the VDS = 50 mV sweep. So a high-threshold device at -40 C is fitted above its threshold, while the others keep the window of half the top supply. The fitted VT must lie 10 mV or more under the window's lower edge, or the fit is refused, because a VT at its bound is where the fit stopped and not what the curve holds.

VT0 and kVT come from a straight line through the five values, and every prediction uses the line. The thresholds need only the sweep, so they are extracted before any chain runs.

Each look-up table gives the window's lower edge per device and temperature (`window_low_V`). In the sign-off run (tables under `build/signoff/sky130_devices/spec/fo4/tt/sky130/tt/fit/`) it moved on two devices, and on all others it stays at 0.975 V at every training temperature.

| device | -40 C | 0 C | 25 C | 85 C | 125 C |
| --- | --- | --- | --- | --- | --- |
| svt p, pfet_01v8 | 1.119 V | 1.025 V | 0.975 V | 0.975 V | 0.975 V |
| hvt p, pfet_01v8_hvt | 1.231 V | 1.148 V | 1.097 V | 0.977 V | 0.975 V |

At 25 C on the svt devices we compared the extraction with the constant-current VT. The sweep is `tests/cases/sky130_tt_svt_iv_25C.csv`, written by `cellvtscale sweep`.

| device | constant current | saturation extrapolation |
| --- | --- | --- |
| n, nfet_01v8 0.65/0.15 | 0.694 V | 0.825 V |
| p, pfet_01v8 1.0/0.15 | 0.766 V | 0.775 V |

The two methods define VT differently, so they differ by 131 mV on the n device. A wrong factor of two or a p device read with the wrong sign would still put their ratio outside 0.8 to 1.25, which the test holds.

## beta

beta is one value per kit and process. For every training point of the kit's base flavours (on sky130 svt, lvt and hvt, named in the kit entry) we take each stage input's full-swing ramp over the 50 % delay of the measured stage that drives it. Stage 1 is left out, since its driver is not measured. That gives nine ratios a point, five on falling inputs and four on rising ones. beta is the mean of the six means per flavour and input sense, so each edge weighs the same.

From the sign-off run of `.ci/run` on a clean clone (bench log `build/signoff/sky130_devices/spec/fo4/tt/command.log`, table `build/signoff/sky130_devices/spec/fo4/tt/sky130/tt/fit/beta.csv`):

| flavour | input | mean | spread (min to max) | ratios |
| --- | --- | --- | --- | --- |
| svt | falling | 1.223 | 0.845 to 1.483 | 125 |
| svt | rising | 1.867 | 1.748 to 1.969 | 100 |
| lvt | falling | 1.580 | 1.152 to 1.889 | 125 |
| lvt | rising | 1.889 | 1.735 to 2.069 | 100 |
| hvt | falling | 1.138 | 0.673 to 1.531 | 125 |
| hvt | rising | 1.817 | 1.767 to 1.926 | 100 |

beta = 1.586 on sky130 at tt.

This rule was chosen after sky130's held-out figures had been seen (the architecture, section Device sweep and fit), so sky130 does not test the rule itself. ASAP7 and IHP will be its first unseen kits. lvt depends on the other flavours through the mean.

## Delay fit

alpha of each edge and K of each edge at each training temperature are fitted with lmfit to both edges' training stage delays together (the sum of five stages over five), with VT on its line and beta held. The residual is the relative error of each edge's delay at each point. We never refit VT or beta to the delays, since a delay fit would absorb a wrong kVT, and a fitted beta absorbed the alpha-against-VDD fault on svt and lvt in the architecture's replay.

Each K is fitted as a factor on a scale of its edge's delays. With K in seconds (about 1e-11) beside alpha (about 1), leastsq stopped at different points from different starts. In the first `cellvtscale run` of this method, with K in seconds, lvt ended at alpha_n 1.61 with 2.8 % training rms on tpHL and a held-out ratio of 1.023. That run's build was not kept, and a copy of that fit gives the same 1.61 on the committed lvt training sums. Scaled, every start of alpha from 0.8 to 2.5 on both edges ends at the same minimum. A test holds the fit to that minimum on the committed lvt training sums. The fitted alpha is written as it falls, even at a bound, and the held-out playback judges it.

The alpha of the saturation fit is written beside the delay alpha in each table for comparison. They differ widely, as the architecture's probes found on svt. On lvt the delay alpha of the n edge is 2.03 against 1.08 from the sweep, and its K table spans a factor of 5 over temperature. The slope term takes much of lvt's n edge, so those two numbers are fitting parameters and not device properties.

## Results on sky130 at tt

All figures below come from the sign-off run of `.ci/run` on a clean clone: the bench log `build/signoff/sky130_devices/spec/fo4/tt/command.log` and the tables and report under `build/signoff/sky130_devices/spec/fo4/tt/sky130/tt/`. `cellvtscale run` makes the same decks, and samples of the tables are in `samples/sky130/tt/`.

| flavour | device | VT0 (V) | kVT (mV/K) | alpha | alpha of the sweep | K at 25 C (s) | K over temperature (s) | training rms |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| svt | n | 0.827 | -0.46 | 1.365 | 1.13 to 1.16 | 1.81e-11 | 1.54e-11 to 2.38e-11 | 0.80 % |
| svt | p | 0.788 | -1.69 | 0.954 | 1.39 to 1.46 | 2.99e-11 | 2.63e-11 to 3.50e-11 | 0.81 % |
| lvt | n | 0.741 | -0.37 | 2.028 | 1.08 to 1.09 | 7.23e-12 | 2.89e-12 to 1.57e-11 | 2.07 % |
| lvt | p | 0.665 | -1.33 | 0.934 | 1.18 to 1.34 | 6.86e-11 | 5.84e-11 to 8.50e-11 | 1.76 % |
| hvt | n | 0.827 | -0.46 | 1.818 | 1.13 to 1.16 | 1.02e-11 | 8.72e-12 to 1.49e-11 | 1.66 % |
| hvt | p | 0.959 | -1.85 | 0.819 | 1.23 to 1.38 | 3.49e-11 | 2.99e-11 to 4.20e-11 | 1.76 % |

hvt's n device is svt's, so its VT line repeats svt's. Its delay law differs because its stages are driven by the hvt p stage.

Held-out playback, worst ratio of error to allowance over the 47 points:

| flavour | chain | tpHL sum | tpLH sum | worst | published |
| --- | --- | --- | --- | --- | --- |
| svt | 0.110 (1.40 V, 55 C, +0.5 %) | 0.326 (1.47 V, -40 C, -1.6 %) | 0.272 (1.47 V, -40 C, +1.4 %) | 0.326 | yes |
| lvt | 0.335 (1.40 V, -20 C, +1.7 %) | 0.706 (1.95 V, 105 C, +3.5 %) | 0.775 (1.40 V, -20 C, +3.9 %) | 0.775 | yes |
| hvt | 0.171 (1.90 V, -40 C, -0.9 %) | 0.624 (1.47 V, -40 C, -3.1 %) | 0.608 (1.90 V, -40 C, -3.0 %) | 0.624 | yes |

The sign-off figure `fo4.worst_error_ratio` is 0.775, from lvt.

### One training temperature left out

The bench also refits each flavour five times, each time without one training temperature, and judges the left-out points as held-out ones. K at the left-out temperature comes from the line through its neighbours, extended past the ends at -40 and 125 C. The VT line keeps every swept temperature. This is a diagnostic, chooses nothing and gates nothing.

| flavour | -40 C (K extended) | 0 C | 25 C | 85 C | 125 C (K extended) |
| --- | --- | --- | --- | --- | --- |
| svt | 0.747 | 0.186 | 0.246 | 0.446 | 0.422 |
| lvt | 0.938 | 0.698 | 0.599 | 0.836 | 1.126 |
| hvt | 1.224 | 0.443 | 0.187 | 0.794 | 0.745 |

Every interior temperature stays inside the allowance. The two misses are extended K at the ends (lvt at 125 C, -5.6 %, and hvt at -40 C, -6.1 %, both on tpHL at 1.40 V), which the published tables never do.

## Planted faults

Each fault is a patch in `tests/faults/`, planted by `signoff run signoff/sky130_devices.toml` in a copy of the project with the same pending list. The figures are each fault run's own bench log (`build/signoff/sky130_devices/faults/NAME/run/spec/fo4/tt/command.log`) in the sign-off run of `.ci/run` on a clean clone. Both copies refit from the run cache and printed `cache_misses = 0`.

| patch | svt | lvt | hvt | caught by spec fo4_heldout |
| --- | --- | --- | --- | --- |
| kvt_sign (kVT sign flipped) | 2.763 | 1.756 | 4.138 | yes, at 4.138 |
| alpha_against_vdd (alpha against VDD in the step term) | 1.320 | 1.551 | 2.728 | yes, at 2.728 |

Every flavour catches both faults on its own. The lowest catch ratio is svt's 1.320 under alpha_against_vdd.

## Run times

We timed one flavour on one core with an empty run cache, by `CELLVTSCALE_JOBS=1 taskset -c 7 cellvtscale fo4 --kit sky130 --flavour svt` on a copy of the tree. svt alone still runs the training chains of lvt and hvt, because beta needs them.

| deck | points | time on one core |
| --- | --- | --- |
| I-V sweep, one each for svt, lvt and hvt | 25 sweeps of 196 points | 8 to 9 s |
| FO4 training, one each for svt, lvt and hvt | 25 | 36 to 38 s |
| FO4 held-out, svt | 47 | 74 s |
| the whole command | | 214 s |

After the model load of about 8 s, that is 1.2 s a training point and 1.4 s a held-out point. The sign-off bench runs three sweeps and six chain decks, about 6 core-minutes, which is the budget's row for the sky130 devices.

The CI time of each landing is recorded in its closing note.
