# Samples

Small look-up tables of the published flavours, copied from the build by `make samples`, which runs `cellvtscale fit --kit KIT --process PROCESS` with every flavour fitted at that process for each pair below, the hv flavours at tt only. They are generated files and are not edited by hand. A flavour held back by `signoff/pending` has no sample, so sky130 lvt and hvt and ASAP7 L have none at ff.

| file | kit | process | flavour |
| --- | --- | --- | --- |
| sky130/tt/svt.csv | sky130 | tt | svt |
| sky130/tt/lvt.csv | sky130 | tt | lvt |
| sky130/tt/hvt.csv | sky130 | tt | hvt |
| sky130/tt/hv.csv | sky130 | tt | hv |
| sky130/ff/svt.csv | sky130 | ff | svt |
| sky130/ss/svt.csv | sky130 | ss | svt |
| sky130/ss/lvt.csv | sky130 | ss | lvt |
| sky130/ss/hvt.csv | sky130 | ss | hvt |
| asap7/tt/R.csv | asap7 | tt | R |
| asap7/tt/L.csv | asap7 | tt | L |
| asap7/tt/SL.csv | asap7 | tt | SL |
| asap7/ff/R.csv | asap7 | ff | R |
| asap7/ff/SL.csv | asap7 | ff | SL |
| asap7/ss/R.csv | asap7 | ss | R |
| asap7/ss/L.csv | asap7 | ss | L |
| asap7/ss/SL.csv | asap7 | ss | SL |
| ihp-sg13g2/tt/lv.csv | ihp-sg13g2 | tt | lv |
| ihp-sg13g2/tt/hv.csv | ihp-sg13g2 | tt | hv |
| ihp-sg13g2/ff/lv.csv | ihp-sg13g2 | ff | lv |
| ihp-sg13g2/ss/lv.csv | ihp-sg13g2 | ss | lv |

Each file has one row per device and training temperature. `vt_V` lies on the line of `kvt_V_per_K` at the 50 mV drain bias of the linear sweep, and `vt_sweep_V` is the value extracted there at that temperature by linear extrapolation. `lowering_V_per_V` is how far the constant-current VT falls per volt of drain bias from the linear sweep to the sweeps at the training supplies, which takes VT down to the supply at which a stage switches. `vt_saturation_V` and `alpha_sweep` come from the saturation fit over a window from `window_low_V` to the top supply, and are there for comparison. `alpha` and `k_s` (K(T) of the step term) are fitted to the training delays to the least 16-norm of their relative errors, and `beta` is the kit's measured ramp ratio of the slope term. `run` names the sweep and FO4 training runs, relative to the build folder.
