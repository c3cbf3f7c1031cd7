* 990 kOhm across the inputs and a differential gain of 5
.subckt pasa_levels_hand_b SHA REF OUTP OUTN VDD VSS
Rin SHA REF 990k
Vcm cm VSS 0.9
Eoutp OUTP cm SHA REF 2.5
Eoutn OUTN cm REF SHA 2.5
.ends pasa_levels_hand_b
