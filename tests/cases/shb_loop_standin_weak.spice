* The wide stand-in with an error amplifier 1e5 times weaker, so the loop gain is 0.02 at DC.
.subckt shaper_b_broken SHA REF OUTP OUTN SHDN VPB VNB VDD VSS outp_drive outn_drive
.param rs = 500k csense = 0.2p g1 = 1e-9 r1 = 1meg c1 = 3n g2 = 1e-4 ro = 200k co = 0.5p

* COMMON-MODE SENSE
Rsensep OUTP sense {rs}
Rsensen OUTN sense {rs}
Csense sense VSS {csense}

* ERROR AMPLIFIER
* x rises with the sense node above 0.9 V, with one pole of r1 c1.
Vref ref VSS 0.9
Gerror VSS x sense ref {g1}
Rerror x VSS {r1}
Cerror x VSS {c1}

* OUTPUT STAGE
* Each drive node sinks g2 times V(x) through ro || co.
Gdrivep outp_drive VSS x VSS {g2}
Gdriven outn_drive VSS x VSS {g2}
Routp outp_drive VSS {ro}
Routn outn_drive VSS {ro}
Coutp outp_drive VSS {co}
Coutn outn_drive VSS {co}
.ends shaper_b_broken
