ringclock_range capacitance, branch q, terminal voltage and common-mode admittance

.include ../circuit/ringclock_range.sp

.param line_level=0.6 line_swing=0.4 source_resistance=10

* supply
vsupply vdd 0 {vdd}

* differential drive, low = 1
va_on sa_on 0 dc {line_level} ac 1 sin({line_level} {line_swing} 3.1g 0 0 0)
vb_on sb_on 0 dc {line_level} ac 1 180 sin({line_level} {line_swing} 3.1g 0 0 180)
ra_on sa_on ma_on {source_resistance}
rb_on sb_on b_on {source_resistance}
vmeter_on ma_on a_on 0
vlow_on ls_on 0 {vdd}
rlow_on ls_on low_on 50
xrange_on a_on b_on low_on vdd 0 ringclock_range

* differential drive, low = 0
va_off sa_off 0 dc {line_level} ac 1 sin({line_level} {line_swing} 4.6g 0 0 0)
vb_off sb_off 0 dc {line_level} ac 1 180 sin({line_level} {line_swing} 4.6g 0 0 180)
ra_off sa_off ma_off {source_resistance}
rb_off sb_off b_off {source_resistance}
vmeter_off ma_off a_off 0
vlow_off ls_off 0 0
rlow_off ls_off low_off 50
xrange_off a_off b_off low_off vdd 0 ringclock_range

* common-mode drive, low = 1
va_cmon sa_cmon 0 dc {line_level} ac 1
vb_cmon sb_cmon 0 dc {line_level} ac 1
ra_cmon sa_cmon ma_cmon {source_resistance}
rb_cmon sb_cmon b_cmon {source_resistance}
vmeter_cmon ma_cmon a_cmon 0
vlow_cmon ls_cmon 0 {vdd}
rlow_cmon ls_cmon low_cmon 50
xrange_cmon a_cmon b_cmon low_cmon vdd 0 ringclock_range

* common-mode drive, low = 0
va_cmoff sa_cmoff 0 dc {line_level} ac 1
vb_cmoff sb_cmoff 0 dc {line_level} ac 1
ra_cmoff sa_cmoff ma_cmoff {source_resistance}
rb_cmoff sb_cmoff b_cmoff {source_resistance}
vmeter_cmoff ma_cmoff a_cmoff 0
vlow_cmoff ls_cmoff 0 0
rlow_cmoff ls_cmoff low_cmoff 50
xrange_cmoff a_cmoff b_cmoff low_cmoff vdd 0 ringclock_range

.control
save a_on a_off a_cmon a_cmoff vmeter_on#branch vmeter_off#branch vmeter_cmon#branch vmeter_cmoff#branch vdd low_on low_off xrange_on.pa xrange_on.pb xrange_on.gate xrange_on.lowb xrange_off.pa xrange_off.pb xrange_off.gate xrange_off.lowb

* on state at 3.1 GHz
* admittance is read at a, behind the source resistance, so that resistance drops out
ac lin 1 3.1g 3.1g
let omega = 2*pi*3.1e9
let y = i(vmeter_on)/v(a_on)
let z = 1/y
let con_ff = real(imag(y)/omega*1e15)
let q_branch = real(-imag(z)/real(z))
print con_ff q_branch

* off state at 4.6 GHz
ac lin 1 4.6g 4.6g
let omega = 2*pi*4.6e9
let y = i(vmeter_off)/v(a_off)
let coff_ff = real(imag(y)/omega*1e15)
print coff_ff

* common mode at 23 GHz
ac lin 1 23g 23g
let omega = 2*pi*23e9
let y = i(vmeter_cmon)/v(a_cmon)
let gcm_on_ms = real(y)*1e3
let ccm_on_ff = real(imag(y)/omega*1e15)
let y = i(vmeter_cmoff)/v(a_cmoff)
let gcm_off_ms = real(y)*1e3
let ccm_off_ff = real(imag(y)/omega*1e15)
print gcm_on_ms ccm_on_ff gcm_off_ms ccm_off_ff

* terminal voltages over both states
* these are the terminal pairs of the cell's transistors and must follow any change to them
tran 1p 6n
let pa_gate_on = vecmax(abs(v(xrange_on.pa) - v(xrange_on.gate)))
let pa_pb_on = vecmax(abs(v(xrange_on.pa) - v(xrange_on.pb)))
let pb_gate_on = vecmax(abs(v(xrange_on.pb) - v(xrange_on.gate)))
let pa_vss_on = vecmax(abs(v(xrange_on.pa)))
let pb_vss_on = vecmax(abs(v(xrange_on.pb)))
let gate_vss_on = vecmax(abs(v(xrange_on.gate)))
let gate_vdd_on = vecmax(abs(v(xrange_on.gate) - v(vdd)))
let gate_lowb_on = vecmax(abs(v(xrange_on.gate) - v(xrange_on.lowb)))
let lowb_vss_on = vecmax(abs(v(xrange_on.lowb)))
let lowb_vdd_on = vecmax(abs(v(xrange_on.lowb) - v(vdd)))
let lowb_low_on = vecmax(abs(v(xrange_on.lowb) - v(low_on)))
let low_vss_on = vecmax(abs(v(low_on)))
let low_vdd_on = vecmax(abs(v(low_on) - v(vdd)))
let pa_gate_off = vecmax(abs(v(xrange_off.pa) - v(xrange_off.gate)))
let pa_pb_off = vecmax(abs(v(xrange_off.pa) - v(xrange_off.pb)))
let pb_gate_off = vecmax(abs(v(xrange_off.pb) - v(xrange_off.gate)))
let pa_vss_off = vecmax(abs(v(xrange_off.pa)))
let pb_vss_off = vecmax(abs(v(xrange_off.pb)))
let gate_vss_off = vecmax(abs(v(xrange_off.gate)))
let gate_vdd_off = vecmax(abs(v(xrange_off.gate) - v(vdd)))
let gate_lowb_off = vecmax(abs(v(xrange_off.gate) - v(xrange_off.lowb)))
let lowb_vss_off = vecmax(abs(v(xrange_off.lowb)))
let lowb_vdd_off = vecmax(abs(v(xrange_off.lowb) - v(vdd)))
let lowb_low_off = vecmax(abs(v(xrange_off.lowb) - v(low_off)))
let low_vss_off = vecmax(abs(v(low_off)))
let low_vdd_off = vecmax(abs(v(low_off) - v(vdd)))

* plates and switch channel, driven by the line
let vmax_channel_v = 0
foreach pair pa_pb_on pa_vss_on pb_vss_on pa_pb_off pa_vss_off pb_vss_off
  let vmax_channel_v = vmax_channel_v + ($pair gt vmax_channel_v)*($pair - vmax_channel_v)
end

* every pair across a gate oxide, switch and driver
let vmax_gate_v = 0
foreach pair pa_gate_on pb_gate_on gate_vss_on gate_vdd_on gate_lowb_on lowb_vss_on lowb_vdd_on lowb_low_on low_vss_on low_vdd_on pa_gate_off pb_gate_off gate_vss_off gate_vdd_off gate_lowb_off lowb_vss_off lowb_vdd_off lowb_low_off low_vss_off low_vdd_off
  let vmax_gate_v = vmax_gate_v + ($pair gt vmax_gate_v)*($pair - vmax_gate_v)
end
let swing_on_v = vecmax(v(a_on)) - vecmin(v(a_on))
let swing_off_v = vecmax(v(a_off)) - vecmin(v(a_off))
print vmax_channel_v vmax_gate_v swing_on_v swing_off_v
.endc

.end
