.subckt cell_ccpair INA INB DA DB TAIL VSS VBP LA LB VDD
XA DA INA TAIL VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=8 mult=8
XB DB INB TAIL VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=8 mult=8
XDN VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=32 mult=32
XLA LA VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 m=4 mult=4
XLB LB VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 m=4 mult=4
XDP VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 m=24 mult=24
.ends cell_ccpair
