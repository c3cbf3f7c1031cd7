* Output gains of 0.99, so -1.0% for each sign, and a channel charge in the feedback like that of Mf: a negative capacitance of 3.6 fF and 5.6 fF for the two signs of V(loop, IN), there only while BIASDECAY is above 0.5 V.
.subckt csa IN OUT BIASDECAY VBP VCASP VCASN VDD VSS
.param a0 = 1e6 fu = 10g fp2 = 519meg cf = 412.09f
.param kminus = 0.99 kplus = 0.99
.param ct = 4.6f dct = 1f
.param r0 = 1meg v0 = 1.3 vs = 0.15
.param twopi = 6.283185307179586

* AMPLIFIER
* An integrator of unity-gain frequency fu and DC gain a0, then a second
* pole at fp2, buffered so that Cf does not load it. loop is the node that
* Cf and Rf close on.
Vref ref VSS 0.6
Gamp n1 ref IN ref {twopi * fu * 1p}
R1 n1 ref {a0 / (twopi * fu * 1p)}
C1 n1 ref 1p
Epole n2 ref n1 ref 1
R2 n2 n3 1k
C2 n3 ref {1 / (twopi * fp2 * 1k)}
Eloop loop ref n3 ref 1

* FEEDBACK
* Rf is r0 at BIASDECAY = v0 and falls by e every vs volts.
Cf loop IN {cf}
Bf loop IN I = V(loop, IN) * exp((V(BIASDECAY, VSS) - {v0}) / {vs}) / {r0}

* CHANNEL CHARGE
* ct + dct across Cf for V(loop, IN) above 0 and ct - dct below, taken from
* a copy of dV/dt in the current of Vslope, which the AC run sees as well.
Eslope slope_in VSS loop IN 1
Cslope slope_in slope_out 1p
Vslope slope_out VSS 0
Bt loop IN I = -i(Vslope) / 1p * ({ct} + {dct} * tanh(V(loop, IN) / 1e-4)) * u(V(BIASDECAY, VSS) - 0.5)

* OUTPUT
* Gain kminus for steps below rest (positive charge) and kplus above it,
* blended over 0.1 mV so the small-signal gain at rest is their mean.
Bout OUT VSS V = V(ref, VSS) + V(loop, ref) * ({(kplus + kminus) / 2} + {(kplus - kminus) / 2} * tanh(V(loop, ref) / 1e-4))
.ends csa
