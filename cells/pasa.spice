* The cells below the PASA that have no layout yet are read from their files
.include cells/bias.spice
.include cells/pz.spice
.include cells/shaper_a.spice
.include cells/shaper_b.spice
.subckt pasa IN BIASDECAY SHDN OUTP OUTN VDD VSS
Xbias SHDN vbp vcasp vcasn vpb vnb vnf VDD VSS bias
Xcsa IN csa_out BIASDECAY vbp vcasp vcasn VDD VSS csa
Xpz csa_out va BIASDECAY VSS pz
Xsha va sha_out ref_a vbp vcasn vnf VDD VSS shaper_a
Xshb sha_out ref_a OUTP OUTN SHDN vpb vnb VDD VSS shaper_b
.ends pasa
