csa bench: charge gain, closed-loop peaking and Mf range
.include benches/csa_fixture.inc

* The default reltol of 1e-3 moves the gain error of the fast stand-ins
* by 0.05 points.
.option reltol=1e-4

* CHARGE PULSES
* One 1 ns pulse of each sign, 10 uA with 0.1 ns edges, so 10 fC each,
* spaced by the larger of 3 us and 8 Rf Cf.
.param rf_target = 1e6
.param qpulse = 10f
.param spacing = {max(3u, 8 * rf_target * 0.42p)}
.param tplus = 1u
.param tminus = {tplus + spacing}
.param tstop = {tminus + spacing}
Iin 0 in dc 0 ac 1
Iplus 0 in pulse(0 {qpulse / 1n} {tplus} 0.1n 0.1n 0.9n 1)
Iminus 0 in pulse(0 {-qpulse / 1n} {tminus} 0.1n 0.1n 0.9n 1)

* CF REFERENCE
XCref cref 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=2
Vcref cref 0 dc 0 ac 1

.csparam rf_target = {rf_target}
.csparam rf_vmax = {vdd}
.csparam qpulse = {qpulse}
.csparam tplus = {tplus}
.csparam tminus = {tminus}
.csparam tstop = {tstop}

.control
set rf_source = vbiasdecay
set rf_probe = iin
set rf_output = v(out,in)
setplot const
let cf = 0
let sample1 = 100n
let sample2 = 200n
let centre_plus = tplus + 0.55n
let centre_minus = tminus + 0.55n
let t1_plus = centre_plus + sample1
let t2_plus = centre_plus + sample2
let t1_minus = centre_minus + sample1
let t2_minus = centre_minus + sample2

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
* The step is v + (1/tau) times the integral of v since the pulse, with tau
* from two samples on the decay. Once the rise has settled this is the DC
* transresistance times the decay rate, Q/Cf for a loop whose rise is short
* against Rf Cf. The decay alone, extrapolated back to the pulse, reads high
* by more, 11 points at 300 kOhm on the CSA schematic at tt.
tran 0.1n $&tstop 0 2n
meas tran base_plus find v(out) at=$&tplus
meas tran y1_plus find v(out) at=$&t1_plus
meas tran y2_plus find v(out) at=$&t2_plus
meas tran area_plus integ v(out) from=$&tplus to=$&t1_plus
meas tran base_minus find v(out) at=$&tminus
meas tran y1_minus find v(out) at=$&t1_minus
meas tran y2_minus find v(out) at=$&t2_minus
meas tran area_minus integ v(out) from=$&tminus to=$&t1_minus
let a1 = y1_plus - base_plus
let a2 = y2_plus - base_plus
let tau_plus = (sample2 - sample1) / ln(a1 / a2)
let step_plus = a1 + (area_plus - base_plus * (t1_plus - tplus)) / tau_plus
let a1 = y1_minus - base_minus
let a2 = y2_minus - base_minus
let tau_minus = (sample2 - sample1) / ln(a1 / a2)
let step_minus = a1 + (area_minus - base_minus * (t1_minus - tminus)) / tau_minus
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
