* Devices whose Vds and drain current are set by ideal parts
.subckt pasa_levels_hand_a CSA SHA FO VDD VSS
* Vds of XMa is V(CSA) and of XMb is V(SHA), each least at one 60 fC
* pulse. Their gates sit at 0.7 V, so they draw a few uA.
Vgate gate VSS 0.7
XMa CSA gate VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
XMb SHA gate VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1

* FOLLOWERS
* Each carries its sink, 20 uA less 80 uA for every volt that CSA or SHA
* falls below 0.6 V
XMfo VDD VDD FO VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 m=4
Bsink FO VSS I = 20u + 80u * (V(CSA, VSS) - 0.6)
XMfor VDD VDD fr VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 m=4
Bsinkr fr VSS I = 20u + 80u * (V(SHA, VSS) - 0.6)
.ends pasa_levels_hand_a
