# Method notes: alpha-power fits and FO4 playback

## Design

We fit one delay law per threshold flavour and edge, and judge it only at operating points that never entered the fit.

    delay = K(T) * VDD / (VDD - VT(T))^alpha
    VT(T) = VT0 + kVT * (T - 25 C)
    K(T)  = one value per training temperature, linear between them

tpHL takes the n device's VT and tpLH the p device's. The training and held-out points are the specification's, read from `spec/operating_points.toml`. On sky130 that is 25 training points and 47 held-out points per flavour.

## Decks

- **I-V sweep** (`cellvtscale/templates/iv_sweep.sp.j2`). One deck per flavour holds three copies of each device, biased at VDS = 50 mV, diode-connected and at a drain source that steps through the training supplies. VGS runs from 0 to the top training supply in 10 mV steps. The p devices see the negative of each n bias through controlled sources, so one `dc` sweep serves both. Each temperature starts with `reset` and `option temp`.
- **FO4 chain** (`cellvtscale/templates/fo4_chain.sp.j2`). Two drivers, ten measured stages and two loaded end stages. Each of these 14 inverters drives the next one and three more copies of itself, 56 inverters in all, each a real instance. A ramp drives the first driver. The deck saves only the eleven nodes n0 to n10, and each point writes them with `wrdata`.

Each point's window is sized from the swept drive current, `C * VDD / I`, with C the kit's window capacitance (10 fF on sky130) and I the harmonic mean of the n and p diode currents at VGS = VDD. The maximum step is 1/40 of that stage estimate. A point whose last edge has not arrived is run again with its window doubled, at most twice. The window never depends on the fit, so a planted fault that changes the fit leaves every deck, and so every cache entry, as it was.

## Measurement

Delays are taken where consecutive nodes cross VDD/2, interpolated linearly between time points. Each node must cross exactly once and in the expected sense, and each stage output must cross after its input, or the study stops with the deck's path. The odd stages give tpHL and the even ones tpLH. The chain delay is their sum.

A study checks two things before it trusts its delays. The runner checks that ngspice reports each analysis at the temperature that the deck set. The study checks that the chain delay moves with temperature at some supply.

## Threshold voltage

VT at each training temperature comes from `Idsat = B (VGS - VT)^alpha`, fitted with lmfit to the diode-connected sweep from half the top training supply to the top supply (0.975 to 1.95 V on sky130). VT0 and kVT come from a straight line through the five values, and every prediction uses the line. The thresholds need only the sweep, so they are extracted before any chain runs, and a flavour without them runs no training chain. A VT that ends at its bound (10 mV under the window) is refused, because it is where the fit stopped and not what the curve holds.

At 25 C on the svt devices we compared the extraction with a constant-current VT (VDS = 50 mV, 100 nA times W/L). The sweep is `tests/cases/sky130_tt_svt_iv_25C.csv`, written by `cellvtscale sweep`.

| device | constant current | saturation extrapolation |
| --- | --- | --- |
| n, nfet_01v8 0.65/0.15 | 0.694 V | 0.825 V |
| p, pfet_01v8 1.0/0.15 | 0.766 V | 0.775 V |

The two methods define VT differently, so they differ by 131 mV on the n device. A wrong factor of two or a p device read with the wrong sign would still put their ratio outside 0.8 to 1.25, which the test holds.

## Delay fit

One alpha per edge and one K per training temperature are fitted to the mean training stage delay of that edge (the sum of five stages over five), with VT held on its line. The residual is the relative error. We never refit VT to the delays, since a delay fit would absorb a wrong kVT. The alpha of the saturation fit is written beside the delay alpha in each table for comparison. They differ, as the probes of the architecture (section Device sweep and fit) found on svt.

## Results on sky130 at tt

The tables come from `cellvtscale run` (`build/sky130/tt/fit/`), and the held-out figures from its `build/sky130/tt/fo4/report.csv`. The bench of `signoff run signoff/sky130_devices.toml`, run by `.ci/run` on a clean clone, makes the same decks and printed the same ratios in `build/signoff/sky130_devices/spec/fo4/tt/command.log`. Samples of the tables are in `samples/sky130/tt/`.

| flavour | device | VT0 (V) | kVT (mV/K) | alpha | alpha of the sweep | K at 25 C (s) | training rms |
| --- | --- | --- | --- | --- | --- | --- | --- |
| svt | n | 0.827 | -0.46 | 1.510 | 1.13 to 1.16 | 3.53e-11 | 1.94 % |
| svt | p | 0.777 | -1.51 | 1.369 | 1.45 to 1.46 | 4.34e-11 | 1.05 % |
| lvt | n | 0.741 | -0.37 | 1.547 | 1.08 to 1.09 | 4.49e-11 | 1.09 % |
| lvt | p | 0.665 | -1.33 | 1.100 | 1.18 to 1.34 | 8.44e-11 | 1.14 % |

Held-out playback, worst ratio of error to allowance over the 47 points:

| flavour | chain | tpHL sum | tpLH sum | worst | published |
| --- | --- | --- | --- | --- | --- |
| svt | 0.240 | 0.693 (1.40 V, 105 C, +3.5 %) | 0.422 | 0.693 | yes |
| lvt | 0.384 | 0.421 | 0.438 (1.40 V, 105 C, -2.2 %) | 0.438 | yes |
| hvt | | | | no fit | no |

The sign-off figure `fo4.worst_error_ratio` is 0.693, from svt.

### hvt

The hvt p device (pfet_01v8_hvt) has a constant-current VT of 1.03 V at -40 C, above the lower edge of the saturation window. The extraction stops at its bound there and is refused, so hvt has no table. It stands on `signoff/pending` as `fit:sky130:hvt` with that reason. A window that starts above each device's threshold would change the method for svt and lvt too, so it waits for a change of the plan.

## Planted faults

Each fault is a patch in `tests/faults/`, planted by `signoff run signoff/sky130_devices.toml` in a copy of the project. The figures below are from the run of `.ci/run` on a clean clone. The copy refits from the run cache, and both fault runs printed `cache_misses = 0`.

| patch | svt ratio | lvt ratio | caught by spec fo4_heldout |
| --- | --- | --- | --- |
| kvt_sign (kVT sign flipped) | 2.294 | 0.957 | yes, at 2.294 |
| alpha_against_vdd (alpha against VDD) | 1.529 | 0.452 | yes, at 1.529 |

Only svt catches either fault. lvt alone would pass both (0.957 and 0.452), so a fault that broke lvt's fit alone could pass this row.

## Run times

We timed one flavour on one core with an empty run cache, by `cellvtscale fo4 --kit sky130 --flavour svt` on a clean clone.

| deck | points | time |
| --- | --- | --- |
| I-V sweep | 25 sweeps of 196 points | 8.2 s |
| FO4 training | 25 | 40.3 s |
| FO4 held-out | 47 | 60.6 s |

That is about 1.8 core-minutes a flavour, close to the plan's 1.5 s a chain point. The CI time of each landing is recorded in its closing note.
