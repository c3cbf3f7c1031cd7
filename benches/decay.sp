decay bench: Mf resistance at full BIASDECAY and the BIASDECAY span of the Mf range

* PASA UNDER TEST
Xdut in biasdecay shdn outp outn vdd 0 pasa
Vdd vdd 0 {vdd}
Vbiasdecay biasdecay 0 {vdd}
Vshdn shdn 0 0
Cdet in 0 12p
Coutp outp 0 2p
Coutn outn 0 2p
Iin 0 in dc 0

.csparam rf_vmax = {vdd}

.control
set rf_source = vbiasdecay
set rf_probe = iin
set rf_output = v(xdut.csa_out,in)
setplot const
let rf_target = 0
let rf_top = 0
let biasdecay_fast = 0
let biasdecay_slow = 0
let span = 0

* MF AT FULL BIASDECAY
alter vbiasdecay dc = rf_vmax
tf $rf_output $rf_probe
let rf_top = abs(transfer_function) / 1e3
destroy $curplot
echo "rf_top_kohm = $&rf_top"

* BIASDECAY AT BOTH ENDS OF THE MF RANGE
* Above 300 kOhm at full BIASDECAY the fast end is out of reach. The span is
* then left out, so that its row fails while rf_top is still judged, where a
* failed search would void the whole run.
setplot const
if rf_top gt 300
  echo "no span: Mf is above 300 kOhm at full BIASDECAY"
else
  let rf_target = 300e3
.include benches/rf_search.inc
  setplot const
  let biasdecay_fast = biasdecay_found
  let rf_target = 2.3e6
.include benches/rf_search.inc
  setplot const
  let biasdecay_slow = biasdecay_found
  let span = 1e3 * (biasdecay_fast - biasdecay_slow)
  echo "biasdecay_300k_v = $&biasdecay_fast"
  echo "biasdecay_2m3_v = $&biasdecay_slow"
  echo "span_mv = $&span"
end
.endc
.end
