* BIASDECAY SEARCH FOR RF_TARGET
* The including deck names the BIASDECAY source, the current source into IN
* and the .tf output in rf_source, rf_probe and rf_output, and gives the
* vectors rf_target and rf_vmax. Working vectors live in the const plot,
* because every analysis opens a plot of its own.
setplot const
let rfs_low = 0
let rfs_high = rf_vmax
let biasdecay_found = 0
let rf_found = 0
let rfs_step = 0
let rfs_done = 0

* bisection, resistance falls as BIASDECAY rises
while rfs_step lt 40
  let biasdecay_found = (rfs_low + rfs_high) / 2
  alter $rf_source dc = biasdecay_found
  tf $rf_output $rf_probe
  let rf_found = abs(transfer_function)
  destroy $curplot
  if abs(rf_found / rf_target - 1) lt 1e-3
    let rfs_done = 1
    break
  end
  if rf_found gt rf_target
    let rfs_low = biasdecay_found
  else
    let rfs_high = biasdecay_found
  end
  let rfs_step = rfs_step + 1
end

if rfs_done eq 0
  echo "Error: no BIASDECAY within 0.1% of rf_target $&rf_target after $&rfs_step steps, last $&rf_found Ohm at $&biasdecay_found V"
  quit 1
end
echo "biasdecay_v = $&biasdecay_found"
