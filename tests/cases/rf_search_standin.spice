* Feedback conductance g0 softplus((V - vt) / s)^2, a square law that
* rounds off below vt, so ln(Rf) bends over the whole range.
.subckt csa IN OUT BIASDECAY VBP VCASP VCASN VDD VSS
.param a0 = 1e6 fu = 10g cf = 412.09f
.param g0 = 4.46e-7 vt = 1.0 s = 0.1
.param twopi = 6.283185307179586

* AMPLIFIER
* An integrator of unity-gain frequency fu and DC gain a0; loop is the
* node that Cf and Rf close on, and OUT follows it.
Vref ref VSS 0.6
Gamp loop ref IN ref {twopi * fu * 1p}
R1 loop ref {a0 / (twopi * fu * 1p)}
C1 loop ref 1p

* FEEDBACK
Cf loop IN {cf}
Bf loop IN I = V(loop, IN) * {g0} * ln(1 + exp((V(BIASDECAY, VSS) - {vt}) / {s}))^2

Eout OUT VSS loop VSS 1
.ends csa
