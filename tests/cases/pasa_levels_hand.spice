* Made-up PASA of ideal parts, whose levels, currents and gains follow by hand
.subckt pasa_levels_hand IN BIASDECAY SHDN OUTP OUTN VDD VSS
* CHARGE AMPLIFIER
* A gain of 1e6 holds IN at 0.6 V, so csa_out steps by -Q/Cf (150 mV at
* 60 fC). Rf is 1 MOhm at BIASDECAY = 1.3 V and falls by e every 0.15 V.
Vref ref VSS 0.6
Ecsa csa_out ref ref IN 1e6
Cf csa_out IN 0.4p
Bf csa_out IN I = V(csa_out, IN) * exp((V(BIASDECAY, VSS) - 1.3) / 0.15) / 1meg

* STAGE A
* sha_out is csa_out mirrored about 0.6 V
Esha sha_out ref ref csa_out 1

* REPLICA
* 0.6 V behind 10 kOhm, against the 990 kOhm across stage B's inputs
Vreplica replica VSS 0.6
Rreplica replica ref_a 10k

Xsha csa_out sha_out fo VDD VSS pasa_levels_hand_a
Xshb sha_out ref_a OUTP OUTN VDD VSS pasa_levels_hand_b
.ends pasa_levels_hand
