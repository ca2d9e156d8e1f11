* time from the supply reaching its final level to valid buffer outputs
.control
run

let tstop = time[length(time)-1]
let vfinal = v(vdd)[length(time)-1]
let vramp = vfinal - 1m
meas tran tsupply when v(vdd)=$&vramp rise=1
let high = 0.9*vfinal
let low = 0.1*vfinal

* half-ns windows: valid once every output reaches both rails in every later window
let window = 0.5e-9
let t1 = tsupply
let tvalid = tsupply
let invalid_at_end = 0
while t1 lt tstop - window
  let t2 = t1 + window
  let invalid_at_end = 0
  foreach out ck0 ck90 ck180 ck270
    meas tran top max v($out) from=$&t1 to=$&t2
    meas tran bottom min v($out) from=$&t1 to=$&t2
    if (top lt high) or (bottom gt low)
      let invalid_at_end = 1
    end
  end
  if invalid_at_end
    let tvalid = t2
  end
  let t1 = t2
end
let powerup_ns = 1e9*(tvalid - tsupply)
let valid_at_end = 1 - invalid_at_end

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
