* A kit MOSFET whose name says neither judged nor left out
.subckt pasa_levels_walk_badname A VDD VSS
XQ1 A A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
.ends pasa_levels_walk_badname
