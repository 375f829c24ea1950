# Samples

Small look-up tables of the published flavours, copied from the build by `make samples`, which runs `cellvtscale fit --kit sky130 --process tt`. They are generated files and are not edited by hand.

| file | kit | process | flavour |
| --- | --- | --- | --- |
| sky130/tt/svt.csv | sky130 | tt | svt |
| sky130/tt/lvt.csv | sky130 | tt | lvt |
| sky130/tt/hvt.csv | sky130 | tt | hvt |

Each file has one row per device and training temperature. `vt_V` lies on the line of `kvt_V_per_K`, `vt_sweep_V` is the value extracted at that temperature over a window from `window_low_V` to the top supply, `k_s` is K(T) of the step term, and `beta` is the kit's measured ramp ratio of the slope term. `run` names the sweep and FO4 training runs, relative to the build folder.
