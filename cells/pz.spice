.subckt pz CSA_OUT VA BIASDECAY VSS
XMpz CSA_OUT BIASDECAY VA VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 m=4 mult=4
XCpz CSA_OUT VA sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=8 mult=8
.ends pz
