* CSA UNDER TEST
Xdut in out biasdecay vbp vcasp vcasn vdd 0 csa
Vdd vdd 0 {vdd}
Vbiasdecay biasdecay 0 {vdd}
Cdet in 0 12p

* POLE-ZERO LOAD
* va stands for the virtual ground of stage A. It follows the DC level of IN
* through a 1 G / 1 F low pass, so it tracks IN at the operating point and
* holds still under signal.
XCpz out va sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=8
XMpz out biasdecay va 0 sky130_fd_pr__nfet_01v8 W=0.42 L=8 m=4
Rtrack in track 1G
Ctrack track 0 1
Eva va 0 track 0 1

* BIAS
* Replicas of the load and cascode devices at 400 uA stand in for the bias
* cell. The 1 uF capacitors keep the replicas' own noise off the pins.
XMbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=4 m=20
Ibp vbp 0 400u
Vcasp_drop vdd casp_source 0.7
XMbcp vcasp vcasp casp_source vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 m=16
Icasp vcasp 0 400u
Vcasn_source casn_source 0 0.17
XMbcn vcasn vcasn casn_source 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 m=40
Icasn vdd vcasn 400u
Cbp vbp vdd 1u
Ccasp vcasp vdd 1u
Ccasn vcasn 0 1u
