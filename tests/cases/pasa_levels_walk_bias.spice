* An XMf inside the bias cell is a bias device like any other
.subckt pasa_levels_walk_bias VB VDD VSS
XMb VB VB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4
XMf VB VB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4
XCb VDD VB VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=10 m=4
.ends pasa_levels_walk_bias
