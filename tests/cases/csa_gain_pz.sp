csa gain as the pole-zero load passes it on, with Mf on
.include benches/csa_fixture.inc

* CHARGE PULSES
.param rf_target = 1e6
.param qpulse = 10f
.param tpulse = 1u
.param sample1 = 200n
.param sample2 = 400n
Iin 0 in dc 0 ac 1
Iplus 0 in pulse(0 {qpulse / 1n} {tpulse} 0.1n 0.1n 0.9n 1)
Iminus 0 in pulse(0 {-qpulse / 1n} {tpulse} 0.1n 0.1n 0.9n 1) m=0

* CF REFERENCE
XCref cref 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=2
Vcref cref 0 dc 0 ac 1

.csparam rf_target = {rf_target}
.csparam rf_vmax = {vdd}
.csparam qpulse = {qpulse}
.csparam tpulse = {tpulse}
.csparam tstop = {tpulse + sample2 + 10n}
.csparam t1 = {tpulse + 0.55n + sample1}
.csparam t2 = {tpulse + 0.55n + sample2}

.control
set rf_source = vbiasdecay
set rf_probe = iin
set rf_output = v(out,in)
setplot const
let cf = 0
let charge_plus = 0
let charge_minus = 0

.include benches/rf_search.inc

ac dec 1 1meg 10meg
let cf = -imag(i(vcref)[0]) / (2 * pi * real(frequency[0]))

* CHARGE INTO VA
* As OUT decays, IN gives back the charge that the loop left on it, in
* proportion to OUT, so the charge into va is a straight line in OUT after
* the rise. The line through two samples is read at the ideal step Q/Cf.
tran 0.1n $&tstop 0 2n
meas tran base_plus find v(out) at=$&tpulse
meas tran v1_plus find v(out) at=$&t1
meas tran v2_plus find v(out) at=$&t2
meas tran q1_plus integ i(eva) from=$&tpulse to=$&t1
meas tran q2_plus integ i(eva) from=$&tpulse to=$&t2
let slope = (q2_plus - q1_plus) / (v2_plus - v1_plus)
let charge_plus = q1_plus + slope * (base_plus - qpulse / cf - v1_plus)
alter iplus m = 0
alter iminus m = 1
tran 0.1n $&tstop 0 2n
meas tran base_minus find v(out) at=$&tpulse
meas tran v1_minus find v(out) at=$&t1
meas tran v2_minus find v(out) at=$&t2
meas tran q1_minus integ i(eva) from=$&tpulse to=$&t1
meas tran q2_minus integ i(eva) from=$&tpulse to=$&t2
let slope = (q2_minus - q1_minus) / (v2_minus - v1_minus)
let charge_minus = q1_minus + slope * (base_minus + qpulse / cf - v1_minus)

* Mpz is 4 copies of Mf and Cpz 4 times Cf.
let pz_plus = 100 * (charge_plus / (-4 * qpulse) - 1)
let pz_minus = 100 * (charge_minus / (4 * qpulse) - 1)
echo "pz_err_plus_pct = $&pz_plus"
echo "pz_err_minus_pct = $&pz_minus"
.endc
.end
