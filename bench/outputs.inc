* the four clock outputs over tfrom to tto: per-cycle levels and times, phase order and lags
.control
set outputs = ( ck0 ck90 ck180 ck270 )
.endc
.include levels.inc
.control
unlet order_ok lag1 lag2 lag3 lag4 clockwise phase_err_deg

* phase order, one ck0 cycle at a time
* After each rising edge of ck0 the first rising edges of ck90, ck180 and ck270 must follow in that
* order, each strictly later, and all before the next rising edge of ck0.
if levels_failed eq 0
  let cycles = length(rise_ck0) - 1
  let order_start = rise_ck0[0, cycles - 1]
  let order_end = rise_ck0[1, cycles]
  let order_pass = vector(cycles)
  let delay90 = vector(cycles)
  let delay180 = vector(cycles)
  let delay270 = vector(cycles)
  let far = 2*tto + 1
  let k = 0
  while k lt cycles
    let start = order_start[k]
    let rises = rise_ck90
    let delay90[k] = vecmin(rises + far*(rises le start)) - start
    let rises = rise_ck180
    let delay180[k] = vecmin(rises + far*(rises le start)) - start
    let rises = rise_ck270
    let delay270[k] = vecmin(rises + far*(rises le start)) - start
    let order_pass[k] = (delay90[k] lt delay180[k]) and (delay180[k] lt delay270[k]) and (delay270[k] lt order_end[k] - start)
    let k = k + 1
  end
  let order_ok = vecmin(order_pass)

  * adjacent lags from the mean delays over the cycles, folded into one period
  let found = (delay90 lt far/2) and (delay180 lt far/2) and (delay270 lt far/2)
  if vecmax(found) eq 0
    echo error: outputs: no ck0 cycle with a rising edge of every other phase
    unlet order_ok
  else
    let weight = found/mean(found)
    let mean90 = mean(delay90*weight)
    let mean180 = mean(delay180*weight)
    let mean270 = mean(delay270*weight)
    let mean360 = mean((order_end - order_start)*weight)
    let lag1 = mean90/period
    let lag2 = (mean180 - mean90)/period
    let lag3 = (mean270 - mean180)/period
    let lag4 = (mean360 - mean270)/period
    let lag1 = 360*(lag1 - floor(lag1))
    let lag2 = 360*(lag2 - floor(lag2))
    let lag3 = 360*(lag3 - floor(lag3))
    let lag4 = 360*(lag4 - floor(lag4))
    let clockwise = (lag1 gt 0) and (lag1 lt 180) and (lag2 gt 0) and (lag2 lt 180) and (lag3 gt 0) and (lag3 lt 180) and (lag4 gt 0) and (lag4 lt 180)
    compose errors values $&lag1 $&lag2 $&lag3 $&lag4
    let phase_err_deg = vecmax(abs(errors - 90))
  end
end
.endc
