* corner multipliers of the kit's n-well to substrate diode, which the combined library leaves out.
* They follow the kit's ngspice corner files, picked by the varactor depletion multiplier that each
* combined corner sets (0.9 at ss and sf, 1 at tt, 1.1 at ff and fs), so sf and fs take the ss and ff
* figures where the kit gives them 0.79 and 1.18 on the area term.
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = {cnwvc_cdepmult < 0.95 ? 1.1178 : cnwvc_cdepmult > 1.05 ? 0.84794 : 0.98286}
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = {cnwvc_cdepmult < 0.95 ? 1.0401 : cnwvc_cdepmult > 1.05 ? 0.93896 : 0.98954}
.include $PDK_ROOT/sky130A/libs.tech/ngspice/parasitics/sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice
