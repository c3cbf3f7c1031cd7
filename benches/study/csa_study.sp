csa input-device study: operating point and ENC behind an ideal CR-RC
.include benches/csa_fixture.inc

.param rf_target = 1e6
.param tau = 120n
.param qtest = 1f
Iin 0 in dc 0 ac 1
Iq 0 in pulse(0 {qtest / 1n} 1u 0.1n 0.1n 0.9n 1)

* IDEAL CR-RC
Ediff diff_in 0 out 0 1
Cdiff diff_in diff_out 1p
Rdiff diff_out 0 {tau / 1p}
Eint int_in 0 diff_out 0 1
Rint int_in shaped {tau / 1p}
Cint shaped 0 1p

.csparam rf_target = {rf_target}
.csparam rf_vmax = {vdd}
.csparam tau = {tau}
.csparam qtest = {qtest}

.control
set rf_source = vbiasdecay
set rf_probe = iin
set rf_output = v(out,in)
setplot const
let peak_per_e = 0
.include benches/rf_search.inc

* OPERATING POINT
op
echo "study op in $&v(in) id $&@m.xdut.xmin.mINPUT_MODEL[id] gm $&@m.xdut.xmin.mINPUT_MODEL[gm] vdsat $&@m.xdut.xmin.mINPUT_MODEL[vdsat] cgg $&@m.xdut.xmin.mINPUT_MODEL[cgg]"
echo "study load id $&@m.xdut.xmp.mXMP_MODEL[id] gm $&@m.xdut.xmp.mXMP_MODEL[gm] vgs $&@m.xdut.xmp.mXMP_MODEL[vgs] vds $&@m.xdut.xmp.mXMP_MODEL[vds]"

* SHAPED PEAK PER ELECTRON
tran 0.1n 3u 0 0.5n
meas tran shaped_base find v(shaped) at=1u
meas tran shaped_peak min v(shaped) from=1u to=3u
let peak_per_e = abs(shaped_peak - shaped_base) / (qtest / 1.602176634e-19)
echo "study peak_per_e $&peak_per_e"

* NOISE BEHIND CR-RC
* The output density is weighted by |H|^2 of s tau / (1 + s tau)^2 and
* integrated over three bands, each a decade wider at both ends than the
* one before, so the last two agree when the band is wide enough.
noise v(out) iin dec 50 0.01 1t 1
setplot noise1
let weight = (2 * pi * frequency * tau)^2 / (1 + (2 * pi * frequency * tau)^2)^2
let power = onoise_spectrum^2 * weight
let narrow = (frequency ge 10) * (frequency le 1e9)
let middle = (frequency ge 1) * (frequency le 1e10)
let enc_narrow = sqrt(vecmax(integ(power * narrow))) / peak_per_e
let enc_middle = sqrt(vecmax(integ(power * middle))) / peak_per_e
let enc_wide = sqrt(vecmax(integ(power))) / peak_per_e
echo "study enc 10Hz-1GHz $&enc_narrow"
echo "study enc 1Hz-10GHz $&enc_middle"
echo "study enc 0.01Hz-1THz $&enc_wide"

* SHARE OF EACH SOURCE
let share = "onoise.m.xdut.xmin.mINPUT_MODEL"
let enc_share = sqrt(vecmax(integ(share^2 * weight))) / peak_per_e
echo "study share input $&enc_share"
let share = "onoise.m.xdut.xmin.mINPUT_MODEL.1overf"
let enc_share = sqrt(vecmax(integ(share^2 * weight))) / peak_per_e
echo "study share input_1overf $&enc_share"
let share = "onoise.m.xdut.xmcn.mXMCN_MODEL"
let enc_share = sqrt(vecmax(integ(share^2 * weight))) / peak_per_e
echo "study share nfet_cascode $&enc_share"
let share = "onoise.m.xdut.xmcp.mXMCP_MODEL"
let enc_share = sqrt(vecmax(integ(share^2 * weight))) / peak_per_e
echo "study share pfet_cascode $&enc_share"
let share = "onoise.m.xdut.xmp.mXMP_MODEL"
let enc_share = sqrt(vecmax(integ(share^2 * weight))) / peak_per_e
echo "study share pfet_source $&enc_share"
let share = "onoise.m.xdut.xmf.mXMF_MODEL"
let enc_share = sqrt(vecmax(integ(share^2 * weight))) / peak_per_e
echo "study share mf $&enc_share"
let share = "onoise.m.xmpz.msky130_fd_pr__nfet_01v8"
let enc_share = sqrt(vecmax(integ(share^2 * weight))) / peak_per_e
echo "study share mpz $&enc_share"

* SHARE OF THE BIAS CELL
* run.tcl puts one line a device of the bias cell here, each adding its
* power to bias_power.
let bias_power = 0
BIAS_SHARES
let enc_share = sqrt(bias_power) / peak_per_e
echo "study share bias $&enc_share"
.endc
.end
