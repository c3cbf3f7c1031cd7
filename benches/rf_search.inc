* BIASDECAY SEARCH FOR RF_TARGET
* The including deck names the BIASDECAY source, the current source into IN
* and the .tf output in rf_source, rf_probe and rf_output, and gives the
* vectors rf_target and rf_vmax. Working vectors live in the const plot,
* because every analysis opens a plot of its own.
*
* Below 1 MOhm Mf is near its threshold, where 0.5 mV on IN moves its
* resistance by more than 1%. The search therefore runs at reltol 1e-4 and
* leaves ngspice's default of 1e-3 behind it.
option reltol=1e-4
setplot const
let biasdecay_found = 0
let rf_found = 0
let rfs_step = 0
let rfs_done = 0
let rfs_tolerance = 1e-3
let rfs_low = 0
let rfs_high = rf_vmax
let rfs_flow = 0
let rfs_fhigh = 0
let rfs_f = 0
let rfs_side = 0

* BRACKET
* f is ln(R / rf_target), which falls as BIASDECAY rises. The search steps
* down from rf_vmax by 0.25 V until R passes rf_target. It never starts at
* 0 V, where Mf is off, the loop has no DC path and .tf reads nothing
* meaningful.
alter $rf_source dc = rfs_high
tf $rf_output $rf_probe
let rf_found = abs(transfer_function)
let rfs_fhigh = ln(rf_found / rf_target)
destroy $curplot
let biasdecay_found = rfs_high
if abs(rfs_fhigh) lt rfs_tolerance
  let rfs_done = 1
end
let rfs_low = rfs_high
let rfs_flow = rfs_fhigh
while rfs_flow le 0
  if rfs_done eq 1
    break
  end
  let rfs_low = rfs_low - 0.25
  if rfs_low lt 0
    break
  end
  alter $rf_source dc = rfs_low
  tf $rf_output $rf_probe
  let rfs_f = ln(abs(transfer_function) / rf_target)
  destroy $curplot
  if abs(rfs_f) lt rfs_tolerance
    let biasdecay_found = rfs_low
    let rf_found = rf_target * exp(rfs_f)
    let rfs_done = 1
    break
  end
  if rfs_f le 0
    let rfs_high = rfs_low
    let rfs_fhigh = rfs_f
  else
    let rfs_flow = rfs_f
  end
end

* regula falsi on f with the Illinois step, which halves the value kept at
* the end that stays put twice in a row
if rfs_done eq 0
  if rfs_flow gt 0
    if rfs_fhigh lt 0
      while rfs_step lt 40
        let biasdecay_found = rfs_high - rfs_fhigh * (rfs_high - rfs_low) / (rfs_fhigh - rfs_flow)
        alter $rf_source dc = biasdecay_found
        tf $rf_output $rf_probe
        let rf_found = abs(transfer_function)
        destroy $curplot
        let rfs_step = rfs_step + 1
        if abs(rf_found / rf_target - 1) lt rfs_tolerance
          let rfs_done = 1
          break
        end
        let rfs_f = ln(rf_found / rf_target)
        if rfs_f gt 0
          let rfs_low = biasdecay_found
          let rfs_flow = rfs_f
          if rfs_side eq -1
            let rfs_fhigh = rfs_fhigh / 2
          end
          let rfs_side = -1
        else
          let rfs_high = biasdecay_found
          let rfs_fhigh = rfs_f
          if rfs_side eq 1
            let rfs_flow = rfs_flow / 2
          end
          let rfs_side = 1
        end
      end
    end
  end
end

option reltol=1e-3
if rfs_done eq 0
  echo "Error: no BIASDECAY within 0.1% of rf_target $&rf_target after $&rfs_step steps, last $&rf_found Ohm at $&biasdecay_found V"
  quit 1
end
echo "biasdecay_v = $&biasdecay_found"
