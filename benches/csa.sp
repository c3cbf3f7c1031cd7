csa bench: charge gain, closed-loop peaking and Mf range
.include benches/csa_fixture.inc

* CHARGE PULSES
* A 1 ns pulse of 10 uA with 0.1 ns edges, so 10 fC, positive in the first
* gain transient and negative in the second.
.param rf_target = 1e6
.param qpulse = 10f
.param tpulse = 1u
.param sample1 = 100n
.param sample2 = 200n
Iin 0 in dc 0 ac 1
Iplus 0 in pulse(0 {qpulse / 1n} {tpulse} 0.1n 0.1n 0.9n 1)
Iminus 0 in pulse(0 {-qpulse / 1n} {tpulse} 0.1n 0.1n 0.9n 1) m=0

* IDEAL MF AND MPZ
* Open until the gain transients put them in place of Mf and of Mpz, which
* is 4 copies of Mf.
Rideal out in 1e15
Rideal_pz out va 1e15

* CF REFERENCE
XCref cref 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=2
Vcref cref 0 dc 0 ac 1

.csparam rf_target = {rf_target}
.csparam rf_vmax = {vdd}
.csparam qpulse = {qpulse}
.csparam tpulse = {tpulse}
.csparam sample1 = {sample1}
.csparam sample2 = {sample2}
.csparam tstop = {tpulse + sample2 + 10n}

.control
set rf_source = vbiasdecay
set rf_probe = iin
set rf_output = v(out,in)
setplot const
let cf = 0
let step_plus = 0
let step_minus = 0
let t1 = tpulse + 0.55n + sample1
let t2 = tpulse + 0.55n + sample2
let r_pz = rf_target / 4

* MF AT FULL BIASDECAY
alter vbiasdecay dc = rf_vmax
tf v(out,in) iin
let rf_top = abs(transfer_function) / 1e3
echo "rf_top_kohm = $&rf_top"

.include benches/rf_search.inc

* CLOSED-LOOP PEAKING
* The ideal is Rf parallel Cf, with Rf the response at 1 Hz and Cf the
* reference pair. The excess is taken relative to 1 Hz, so it is exactly 0
* there and its largest value is never negative.
ac dec 50 1 1g
let cf = -imag(i(vcref)[0]) / (2 * pi * real(frequency[0]))
let rdc = mag(v(out)[0])
let ideal = rdc / sqrt(1 + (2 * pi * real(frequency) * rdc * cf)^2)
let excess = db(v(out)) - db(ideal)
let excess_low = excess[0]
let excess = excess - excess_low
let peak = vecmax(excess)
let cf_ff = cf * 1e15
echo "cf_ff = $&cf_ff"
echo "peak_db = $&peak"

* CHARGE GAIN
* Mf and Mpz are turned off and ideal resistors of their value take their
* place, so OUT decays as one exponential. Mpz cancels whatever Mf does in
* the pole-zero network, which passes on the charge that the loop moves
* through the feedback. Read from the decay of Mf itself, the channel charge
* of Mf and its resistance, which differs with the sign of the step, would
* count as gain.
* The step is v + (1/tau) times the integral of v since the pulse, read
* 100 ns after it, with tau from samples at 100 ns and 200 ns. After the
* rise this is the DC transresistance times the decay rate, which is Q / Cf
* when the rise is short against Rf Cf.
alter vbiasdecay dc = 0
alter rideal = $&rf_target
alter rideal_pz = $&r_pz
tran 0.1n $&tstop 0 2n
meas tran base_plus find v(out) at=$&tpulse
meas tran y1_plus find v(out) at=$&t1
meas tran y2_plus find v(out) at=$&t2
meas tran area_plus integ v(out) from=$&tpulse to=$&t1
let a1 = y1_plus - base_plus
let a2 = y2_plus - base_plus
let tau = (sample2 - sample1) / ln(a1 / a2)
let step_plus = a1 + (area_plus - base_plus * (t1 - tpulse)) / tau
alter iplus m = 0
alter iminus m = 1
tran 0.1n $&tstop 0 2n
meas tran base_minus find v(out) at=$&tpulse
meas tran y1_minus find v(out) at=$&t1
meas tran y2_minus find v(out) at=$&t2
meas tran area_minus integ v(out) from=$&tpulse to=$&t1
let a1 = y1_minus - base_minus
let a2 = y2_minus - base_minus
let tau = (sample2 - sample1) / ln(a1 / a2)
let step_minus = a1 + (area_minus - base_minus * (t1 - tpulse)) / tau
let err_plus = 100 * (step_plus * cf / (-qpulse) - 1)
let err_minus = 100 * (step_minus * cf / qpulse - 1)
let gain_err = err_plus
if abs(err_minus) gt abs(err_plus)
  let gain_err = err_minus
end
echo "gain_err_plus_pct = $&err_plus"
echo "gain_err_minus_pct = $&err_minus"
echo "gain_err_pct = $&gain_err"
.endc
.end
