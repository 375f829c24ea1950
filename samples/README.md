# Samples

Small look-up tables of the published flavours, copied from the build by `make samples`, which runs `cellvtscale fit --kit sky130 --process tt`. They are generated files and are not edited by hand. sky130 hvt is held back by the pending list and has no sample.

| file | kit | process | flavour |
| --- | --- | --- | --- |
| sky130/tt/svt.csv | sky130 | tt | svt |
| sky130/tt/lvt.csv | sky130 | tt | lvt |

Each file has one row per device and training temperature. `vt_V` lies on the line of `kvt_V_per_K`, `vt_sweep_V` is the value extracted at that temperature, and `k_s` is K(T) of the delay law. `run` names the sweep and FO4 training runs, relative to the build folder.
