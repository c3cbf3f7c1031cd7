* Stand-in of stage B for the level check while cells/shaper_b.spice does
* not exist: an ideal fully differential amplifier with R2 27.7 kOhm, Rf2
* 291 kOhm and Cf2 412 fF (gain 10.5, tau 120 ns)
.subckt shaper_b SHA REF OUTP OUTN SHDN VPB VNB VDD VSS
R2a SHA ia 27.7k
R2b REF ib 27.7k
Rfa ia OUTN 291k
Cfa ia OUTN 412f
Rfb ib OUTP 291k
Cfb ib OUTP 412f
Vcm cm VSS 0.9
Eop OUTP cm ia ib 5000
Eon OUTN cm ib ia 5000
.ends shaper_b
