.subckt shaper_a VA SHA REF VBP VCASN VNF VDD VSS
* STAGE A
XMin oa VA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 m=8 mult=8
XMcn ob VCASN oa VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1.5 m=6 mult=6
XMp ob VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=4 m=2 mult=2
XMfo VDD ob SHA VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 m=12 mult=12
XMfs SHA VNF VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 m=9 mult=9
XCc VSS ob VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=10 m=1 mult=1
XRsh1 SHA rsh1 VSS sky130_fd_pr__res_high_po W=0.35 L=10
XRsh2 rsh1 rsh2 VSS sky130_fd_pr__res_high_po W=0.35 L=10
XRsh3 rsh2 rsh3 VSS sky130_fd_pr__res_high_po W=0.35 L=10
XRsh4 rsh3 rsh4 VSS sky130_fd_pr__res_high_po W=0.35 L=10
XRsh5 rsh4 rsh5 VSS sky130_fd_pr__res_high_po W=0.35 L=10
XRsh6 rsh5 rsh6 VSS sky130_fd_pr__res_high_po W=0.35 L=10
XRsh7 rsh6 VA VSS sky130_fd_pr__res_high_po W=0.35 L=10
XCsh SHA VA sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=6 mult=6

* REPLICA
* No input but its own Rsh1 and Csh1. Without Cpz on its input its loop
* gain is twice that of stage A, so its compensation is twice as large.
XMinr oar var VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 m=8 mult=8
XMcnr obr VCASN oar VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1.5 m=6 mult=6
XMpr obr VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=4 m=2 mult=2
XMfor VDD obr REF VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 m=12 mult=12
XMfsr REF VNF VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 m=9 mult=9
XCcr VSS obr VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=10 m=2 mult=2
XRshr1 REF rshr1 VSS sky130_fd_pr__res_high_po W=0.35 L=10
XRshr2 rshr1 rshr2 VSS sky130_fd_pr__res_high_po W=0.35 L=10
XRshr3 rshr2 rshr3 VSS sky130_fd_pr__res_high_po W=0.35 L=10
XRshr4 rshr3 rshr4 VSS sky130_fd_pr__res_high_po W=0.35 L=10
XRshr5 rshr4 rshr5 VSS sky130_fd_pr__res_high_po W=0.35 L=10
XRshr6 rshr5 rshr6 VSS sky130_fd_pr__res_high_po W=0.35 L=10
XRshr7 rshr6 var VSS sky130_fd_pr__res_high_po W=0.35 L=10
XCshr REF var sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=6 mult=6
.ends shaper_a
