.subckt csa IN OUT BIASDECAY VBP VCASP VCASN VDD VSS
XMin X IN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 m=80 mult=80
XMcn OUT VCASN X VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1.5 m=60 mult=60
XMcp OUT VCASP Y VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 m=16 mult=16
XMp Y VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=4 m=20 mult=20
XCf IN OUT sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=2 mult=2
XMf OUT BIASDECAY IN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8
.ends csa
