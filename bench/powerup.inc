* time from the supply reaching its final level to valid buffer outputs
.control
run

let tstop = time[length(time)-1]
let vfinal = v(vdd)[length(time)-1]
let vramp = vfinal - 1m
meas tran tsupply when v(vdd)=$&vramp rise=1
let tfrom = tsupply
let tto = tstop
meas tran vsup avg v(vdd) from=$&tfrom to=$&tto
.endc
.include outputs.inc
.control

* valid from the end of the last cycle that misses a level, a time or the order
* A high must reach 90% of vsup and a low 10%, each time must be within 10% of a period of half a
* period, and every ck0 cycle must pass the phase order. Before the last output starts to toggle
* the outputs are not valid either.
if levels_failed eq 0
  let missed = (pulse_high and (pulse_level lt 0.9*vsup)) or (not pulse_high and (pulse_level gt 0.1*vsup)) or (pulse_error gt 0.1*period)
  let tvalid = vecmax(missed*pulse_end)
  let tvalid_order = vecmax((1 - order_pass)*order_end)
  if tvalid_order gt tvalid
    let tvalid = tvalid_order
  end
  let tlast = tto
  foreach out $outputs
    let edges = edge_time_$out
    if edges[0] gt tvalid
      let tvalid = edges[0]
    end
    if edges[length(edges) - 1] lt tlast
      let tlast = edges[length(edges) - 1]
    end
  end

  * still valid over the last period of every output
  let valid_at_end = tvalid le tlast - period
  if valid_at_end
    let powerup_ns = 1e9*(tvalid - tsupply)
  else
    let powerup_ns = 1e9*(tstop - tsupply)
  end
end

* tap differential to 90% of its final amplitude
let tap0 = v(xdut.a0) - v(xdut.b0)
let tsettle = tstop - 5n
meas tran swing0 pp tap0 from=$&tsettle to=$&tstop
let level = 0.45*swing0
meas tran tgrow when tap0=$&level rise=1
let tap_start_ns = 1e9*(tgrow - tsupply)
let swing_mvpp = 1000*swing0

print powerup_ns valid_at_end tap_start_ns swing_mvpp
.endc
