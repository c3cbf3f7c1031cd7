* Gain 9.9 mV/fC for positive charge, just under the lower limit, and 13.0 mV/fC for negative charge.
.subckt pasa IN BIASDECAY SHDN OUTP OUTN VDD VSS
.param a0 = 1e6 cf = 412.09f csh = 1.236p
.param r0 = 1meg v0 = 1.3 vs = 0.15 pz = 1
.param tau_plus = 120n tau_minus = 120n gb_plus = 8.3157 gb_minus = 10.9196
.param c2 = 0 c3 = 0 bump = 0 bump_x = 0.375 bump_w = 0.1
.param drift = 0 rdd = 2.5k idd_sq = 0

* CHARGE AMPLIFIER
* A gain of a0 holds IN at ref. Rf is r0 at BIASDECAY = v0 and falls by e
* every vs volts.
Vref ref VSS 0.6
Ecsa csa_out ref ref IN {a0}
Cf csa_out IN {cf}
Bf csa_out IN I = V(csa_out, IN) * exp((V(BIASDECAY, VSS) - v0) / vs) / r0

* POLE-ZERO NETWORK
* Cpz = 4 Cf and Rpz = pz Rf / 4 into the virtual ground va of stage A.
Cpz csa_out va {4 * cf}
Bpz csa_out va I = 4 * V(csa_out, va) * exp((V(BIASDECAY, VSS) - v0) / vs) / (pz * r0)
Vva va ref 0

* STAGE A, CR
* The current drawn from va charges Rsh1 || Csh1. Each sign of charge has a
* copy of its own, so the two signs can differ in time constant and gain;
* with pz away from 1 both copies must be equal, because the network's tail
* has the opposite sign.
Bsha_plus VSS sha_plus I = max(-i(Vva), 0)
Rsha_plus sha_plus VSS {tau_plus / csh}
Csha_plus sha_plus VSS {csh}
Bsha_minus VSS sha_minus I = min(-i(Vva), 0)
Rsha_minus sha_minus VSS {tau_minus / csh}
Csha_minus sha_minus VSS {csh}
Bsha sha_out VSS V = V(ref, VSS) + V(sha_plus, VSS) + V(sha_minus, VSS)
Eref_a ref_a VSS ref VSS 1

* STAGE B, RC
* Rf2 = tau / 1 pF, Cf2 = 1 pF and a gain of gb.
Gshb_plus VSS shb_plus sha_plus VSS {gb_plus * 1p / tau_plus}
Rshb_plus shb_plus VSS {tau_plus / 1p}
Cshb_plus shb_plus VSS 1p
Gshb_minus VSS shb_minus sha_minus VSS {gb_minus * 1p / tau_minus}
Rshb_minus shb_minus VSS {tau_minus / 1p}
Cshb_minus shb_minus VSS 1p

* OUTPUT
* x (1 + c2 x + c3 x^2 + a Gaussian bump at bump_x) of the linear output x,
* which is monotonic for the values used here, plus a drift of the baseline.
Bx x VSS V = V(shb_plus, VSS) + V(shb_minus, VSS)
Bvd vd VSS V = V(x, VSS) * (1 + c2 * V(x, VSS) + c3 * V(x, VSS) * V(x, VSS) + bump * exp(-((V(x, VSS) - bump_x) * (V(x, VSS) - bump_x)) / (bump_w * bump_w))) + drift * time
Boutp OUTP VSS V = 0.9 + V(vd, VSS) / 2
Boutn OUTN VSS V = 0.9 - V(vd, VSS) / 2

* SUPPLY
Rdd VDD VSS {rdd}
Bdd VDD VSS I = idd_sq * V(vd, VSS) * V(vd, VSS)
.ends pasa
