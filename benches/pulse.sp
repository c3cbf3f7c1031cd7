pulse bench: gain, peaking time, linearity, undershoot and supply current of the PASA

* PASA UNDER TEST
Xdut in biasdecay shdn outp outn vdd 0 pasa
Vdd vdd 0 {vdd}
Vbiasdecay biasdecay 0 {vdd}
Vshdn shdn 0 0
Cdet in 0 12p
Coutp outp 0 2p
Coutn outn 0 2p

* PULSE TRAIN
* 1 ns pulses with 0.1 ns edges, so the charge is the amplitude times 1 ns
* and the centre is 0.55 ns after the start. The spacing leaves 8 Rf Cf for
* the CSA to settle, with Cf = 0.412 pF.
.param rf_target = 1e6
.param q1 = 10f q2 = -10f q3 = 30f q4 = -30f q5 = 60f q6 = -60f
.param tfirst = 0.5u
.param spacing = {max(3u, 8 * rf_target * 0.412p)}
.param tstop = {tfirst + 6 * spacing}
Iin 0 in dc 0
Iq1 0 in pulse(0 {q1 / 1n} {tfirst} 0.1n 0.1n 0.9n 1)
Iq2 0 in pulse(0 {q2 / 1n} {tfirst + spacing} 0.1n 0.1n 0.9n 1)
Iq3 0 in pulse(0 {q3 / 1n} {tfirst + 2 * spacing} 0.1n 0.1n 0.9n 1)
Iq4 0 in pulse(0 {q4 / 1n} {tfirst + 3 * spacing} 0.1n 0.1n 0.9n 1)
Iq5 0 in pulse(0 {q5 / 1n} {tfirst + 4 * spacing} 0.1n 0.1n 0.9n 1)
Iq6 0 in pulse(0 {q6 / 1n} {tfirst + 5 * spacing} 0.1n 0.1n 0.9n 1)

.csparam rf_target = {rf_target}
.csparam rf_vmax = {vdd}
.csparam q1 = {q1}
.csparam q2 = {q2}
.csparam q3 = {q3}
.csparam q4 = {q4}
.csparam q5 = {q5}
.csparam q6 = {q6}
.csparam tfirst = {tfirst}
.csparam spacing = {spacing}
.csparam tstop = {tstop}

.control
set rf_source = vbiasdecay
set rf_probe = iin
set rf_output = v(xdut.csa_out,in)
.include benches/rf_search.inc

* TRANSIENT
* A maximum step of 4 ns moves the peaking time by under 0.1 ns and the gains
* by under 0.02% against 2 ns, at two thirds of the cost. deriv reports
* failed fits where the steps shrink to picoseconds at the pulse edges, which
* lie before every window that reads the slope.
save v(outp) v(outn) i(vdd)
tran 1n $&tstop 0 4n
let vd = v(outp) - v(outn)
let slope = deriv(vd)

* MEASURES OF EACH PULSE
* The baseline is V(OUTP,OUTN) at the start of the pulse, and the peak is
* the extreme sample up to the next pulse. The peak time is where the
* derivative crosses zero after the half-peak crossing of the leading edge,
* which interpolates between samples.
let charge = vector(6)
let charge[0] = q1
let charge[1] = q2
let charge[2] = q3
let charge[3] = q4
let charge[4] = q5
let charge[5] = q6
let amplitude = vector(6)
let delay = vector(6)
let undershoot = vector(6)
let k = 0
while k lt 6
  let start = tfirst + k * spacing
  let finish = start + spacing
  let sign = charge[k] / abs(charge[k])
  meas tran base$&k find vd at=$&start
  if sign gt 0
    meas tran top$&k max vd from=$&start to=$&finish
  else
    meas tran top$&k min vd from=$&start to=$&finish
  end
  let baseline = base$&k
  let top = top$&k
  let half = (baseline + top) / 2
  if sign gt 0
    meas tran half$&k when vd=$&half rise=1 from=$&start
    let leading = half$&k
    meas tran peak$&k when slope=0 fall=1 from=$&leading
    let peak = peak$&k
    meas tran low$&k min vd from=$&peak to=$&finish
  else
    meas tran half$&k when vd=$&half fall=1 from=$&start
    let leading = half$&k
    meas tran peak$&k when slope=0 rise=1 from=$&leading
    let peak = peak$&k
    meas tran low$&k max vd from=$&peak to=$&finish
  end
  let beyond = sign * (baseline - low$&k)
  if beyond lt 0
    let beyond = 0
  end
  let amplitude[k] = top - baseline
  let delay[k] = peak - start - 0.55n
  let undershoot[k] = 100 * beyond / abs(top - baseline)
  let k = k + 1
end

* GAIN AND PEAKING TIME
* Each prints the sign farther from the middle of its window.
let gain = 1e-12 * amplitude / charge
let gain_plus = gain[0]
let gain_minus = gain[1]
let gain_worst = gain_plus
if abs(gain_minus - 12.5) gt abs(gain_plus - 12.5)
  let gain_worst = gain_minus
end
echo "gain_plus_mv_fc = $&gain_plus"
echo "gain_minus_mv_fc = $&gain_minus"
echo "gain_mv_fc = $&gain_worst"
let tpeak_plus = 1e9 * delay[0]
let tpeak_minus = 1e9 * delay[1]
let tpeak_worst = tpeak_plus
if abs(tpeak_minus - 120) gt abs(tpeak_plus - 120)
  let tpeak_worst = tpeak_minus
end
echo "tpeak_plus_ns = $&tpeak_plus"
echo "tpeak_minus_ns = $&tpeak_minus"
echo "tpeak_ns = $&tpeak_worst"

* LINEARITY
* Gain at 30 fC and 60 fC against the 10 fC gain of the same sign.
let lin_plus30 = 100 * (gain[2] / gain[0] - 1)
let lin_plus60 = 100 * (gain[4] / gain[0] - 1)
let lin_minus30 = 100 * (gain[3] / gain[1] - 1)
let lin_minus60 = 100 * (gain[5] / gain[1] - 1)
let lin_all = vector(4)
let lin_all[0] = lin_plus30
let lin_all[1] = lin_plus60
let lin_all[2] = lin_minus30
let lin_all[3] = lin_minus60
let lin_worst = vecmax(abs(lin_all))
echo "lin_err_plus30_pct = $&lin_plus30"
echo "lin_err_plus60_pct = $&lin_plus60"
echo "lin_err_minus30_pct = $&lin_minus30"
echo "lin_err_minus60_pct = $&lin_minus60"
echo "lin_err_pct = $&lin_worst"

* UNDERSHOOT AND SUPPLY
let undershoot_worst = vecmax(undershoot)
echo "undershoot_pct = $&undershoot_worst"
meas tran supply avg i(vdd) from=$&tfirst to=$&tstop
let idd = -1e3 * supply
echo "idd_ma = $&idd"
.endc
.end
