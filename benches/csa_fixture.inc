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
Vshdn shdn 0 0
Xbias shdn vbp vcasp vcasn vpb vnb vnf vdd 0 bias
.include cells/bias.spice
