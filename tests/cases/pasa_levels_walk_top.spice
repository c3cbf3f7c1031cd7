* Made-up hierarchy for the device walk: two amplifiers, a bias cell and parts that are not judged
.subckt pasa_levels_walk_top IN OUT VDD VSS
Xbias vb VDD VSS pasa_levels_walk_bias
Xa1 IN mid vb VDD VSS pasa_levels_walk_amp
Xa2 mid OUT vb VDD VSS
+ pasa_levels_walk_amp
XMf OUT vb IN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8
XCf IN OUT sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=2
XRl OUT VSS VSS sky130_fd_pr__res_high_po W=0.35 L=10
Rload OUT VSS 1meg
.ends pasa_levels_walk_top
