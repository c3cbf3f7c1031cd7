* The follower's cell is defined in this file, not in a file of its own.
* XMf is judged here, because only the top cell's XMf is left out.
.subckt pasa_levels_walk_amp A Y VB VDD VSS
XMin y1 A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 m=4
XMload y1 VB VDD VDD sky130_fd_pr__pfet_01v8 W = 10 L = 4
Xout y1 Y VDD VSS pasa_levels_walk_follower
XSoff y1 VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XMf Y VB A VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8
.ends pasa_levels_walk_amp

.subckt pasa_levels_walk_follower G S VDD VSS
XMfo VDD G S VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 m=2
XMpz S G S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8
Csl S VSS 10f
.ends pasa_levels_walk_follower
