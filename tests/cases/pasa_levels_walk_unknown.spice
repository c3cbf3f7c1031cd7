* Instantiates a cell that no file defines
.subckt pasa_levels_walk_unknown A VDD VSS
XMa A A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
Xb A VDD VSS pasa_levels_walk_nowhere
.ends pasa_levels_walk_unknown
