* Loop rise of about 10 ns against Rf Cf of 412 ns. The step reads 2.3 and 2.6 points above the output gains of 0.97 and 1.03, and the decay alone extrapolated back to the pulse 2.5 points more.
.subckt csa IN OUT BIASDECAY VBP VCASP VCASN VDD VSS
.param a0 = 1e6 fu = 479meg fp2 = 10g cf = 412.09f
.param kminus = 0.97 kplus = 1.03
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

* OUTPUT
* Gain kminus for steps below rest (positive charge) and kplus above it,
* blended over 0.1 mV so the small-signal gain at rest is their mean.
Bout OUT VSS V = V(ref, VSS) + V(loop, ref) * ({(kplus + kminus) / 2} + {(kplus - kminus) / 2} * tanh(V(loop, ref) / 1e-4))
.ends csa
