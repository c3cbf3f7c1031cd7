.subckt bias SHDN VBP VCASP VCASN VPB VNB VNF VDD VSS
* REFERENCE
* Constant-gm loop: MN2 is four copies of MN1 over Rb
XMn1 VNB VNB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 m=1 mult=1
XMn2 VPB VNB nsrc VSS sky130_fd_pr__nfet_01v8 W=4 L=4 m=4 mult=4
XRb nsrc VSS VSS sky130_fd_pr__res_high_po W=0.35 L=17
XMp1 VNB VPB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 m=1 mult=1
XMp2 VPB VPB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 m=1 mult=1

* START-UP
* st rests low while VNB is up; at power-up or wake-up it pulls VPB down
XSs1 st VSS su VDD sky130_fd_pr__pfet_01v8 W=0.42 L=15
XSs1e su SHDN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XSs2 st VNB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1
XSs3 VPB st VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1
XSs4 st SHDN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15

* VNF LINE
* Gate of the low-Vdsat sinks: the followers of stage A and the VCASP branch
XMnfd VNF VNF VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 m=1 mult=1
XMnfs VNF VPB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 m=1 mult=1

* VBP
* One finger of XMp at 1:20 of its current, then a 10 us filter
XMbp vbpr vbpr VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=4 m=1 mult=1
XMbps vbpr VNB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 m=4 mult=4
XRbp1 vbpr VDD rbp1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=15
XRbp2 rbp1 VDD rbp2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=15
XRbp3 rbp2 VDD rbp3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=15
XRbp4 rbp3 VDD VBP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=15
XCbp VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=10 m=10 mult=10

* VCASP
* yt stands where XMp's drain must be: VBP plus the Vsg of a wide short
* follower, which holds XMp about 0.15 V above its Vdsat
XMcs yt VPB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 m=2 mult=2
XMcf VSS vbpr yt VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 m=2 mult=2
XMcc vcpr vcpr yt VDD sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1 m=1 mult=1
XMccs vcpr VNF VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 m=1 mult=1
XRcp1 vcpr VDD rcp1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=15
XRcp2 rcp1 VDD VCASP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=15
XCcp VDD VCASP VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=10 m=4 mult=4

* VCASN
* A nfet_01v8 diode of low density against the lvt cascode holds X near
* 0.17 V at every corner. A filtered follower drives VCASN, because a
* filter capacitor there would let OUT pull the cascode gate.
XMcnd vcnd vcnd VSS VSS sky130_fd_pr__nfet_01v8 W=1.7 L=0.5 m=1 mult=1
XMcnr vcnr vcnr vcnd VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 m=1 mult=1
XMcns vcnr VPB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 m=1 mult=1
XRcn1 vcnr VSS rcn1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=15
XRcn2 rcn1 VSS vcnf VDD sky130_fd_pr__pfet_01v8 W=0.42 L=15
XCcn VSS vcnf VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=10 m=10 mult=10
XMcnf VDD vcnf VCASN VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 m=4 mult=4
XRcnf VCASN VSS VSS sky130_fd_pr__res_high_po W=0.35 L=36

* SHUTDOWN
XSip shdnb SHDN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XSin shdnb SHDN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
XSoffp VPB shdnb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XSoffn VNB SHDN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XSofff VNF SHDN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XSbp VBP shdnb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XScp VCASP shdnb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XScn VCASN SHDN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15

* FILTER BYPASS
* Closed in shutdown and until dly, charged from the reference, crosses
* the inverter's threshold about 20 us after SHDN falls
XSdr dly SHDN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XSdc1 dly VPB sdc VDD sky130_fd_pr__pfet_01v8 W=0.42 L=15
XSdc2 sdc VPB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=15
XCd VSS dly VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=10 m=5 mult=5
XSd1p byp dly VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2
XSd1n byp dly VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2
XSd2p bypb byp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XSd2n bypb byp VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
XSybp vbpr byp VBP VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XSycp vcpr byp VCASP VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XSycn vcnr bypb vcnf VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
.ends bias
