csa gain from the step 1 us after the pulse, with Mf held off at BIASDECAY = 0.6 V
.include benches/csa_fixture.inc

* CHARGE PULSES
.param qpulse = 10f
.param tpulse = 1u
.param sample = 1u
.param biasdecay_off = 0.6
Iin 0 in dc 0 ac 1
Iplus 0 in pulse(0 {qpulse / 1n} {tpulse} 0.1n 0.1n 0.9n 1)
Iminus 0 in pulse(0 {-qpulse / 1n} {tpulse} 0.1n 0.1n 0.9n 1) m=0
Rleak out in 1g

* CF REFERENCE
XCref cref 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=2
Vcref cref 0 dc 0 ac 1

.csparam qpulse = {qpulse}
.csparam tpulse = {tpulse}
.csparam sample = {sample}
.csparam biasdecay_off = {biasdecay_off}
.csparam tstop = {tpulse + sample + 10n}
.csparam t_read = {tpulse + 0.55n + sample}

.control
setplot const
let cf = 0
let step_plus = 0
let step_minus = 0
alter vbiasdecay dc = biasdecay_off
ac dec 1 1meg 10meg
let cf = -imag(i(vcref)[0]) / (2 * pi * real(frequency[0]))

* STEPS
* The droop through Rleak is taken as one exponential of 1 G times Cf.
tran 0.1n $&tstop 0 2n
meas tran before_plus find v(out) at=$&tpulse
meas tran after_plus find v(out) at=$&t_read
let step_plus = (after_plus - before_plus) * exp(sample / (1e9 * cf))
alter iplus m = 0
alter iminus m = 1
tran 0.1n $&tstop 0 2n
meas tran before_minus find v(out) at=$&tpulse
meas tran after_minus find v(out) at=$&t_read
let step_minus = (after_minus - before_minus) * exp(sample / (1e9 * cf))
let direct_plus = 100 * (step_plus * cf / (-qpulse) - 1)
let direct_minus = 100 * (step_minus * cf / qpulse - 1)
echo "direct_err_plus_pct = $&direct_plus"
echo "direct_err_minus_pct = $&direct_minus"
.endc
.end
