* release of the four outputs after en rises, or their stop after en falls, between tfrom and tto
.control
let event_from = tfrom
let event_to = tto
let vth = vsup/2
strcmp enabling "$event" "enable"
strcmp disabling "$event" "disable"
strcmp noready "$ready" "none"
if ($enabling ne 0) and ($disabling ne 0)
  echo error: release: the variable event must be enable or disable
end

* enable: the first rising edge of each output after en, and 20 pulses after the last of them
if $enabling eq 0
  unlet ten
  meas tran ten when v($enable)=$&vth rise=1 td=$&event_from
  if ten gt event_to
    echo error: release: en does not rise between tfrom and tto
  end
  let released = vector(4)
  let first_fall = vector(4)
  let tlast = ten
  let position = 0
  foreach out ck0 ck90 ck180 ck270
    unlet trelease tfall
    meas tran trelease when v($out)=$&vth rise=1 td=$&ten
    meas tran tfall when v($out)=$&vth fall=1 td=$&trelease
    let released[position] = trelease
    let first_fall[position] = tfall
    if trelease ge tlast
      let tlast = trelease
    end
    let position = position + 1
  end
  let first_edge_ns = 1e9*(vecmin(released) - ten)
  let release_order = (released[0] lt released[1]) and (released[1] lt released[2]) and (released[2] lt released[3])
  let inside = (time ge event_from) and (time le event_to)
  let all_high = vecmax(inside and (v(ck0) gt vth) and (v(ck90) gt vth) and (v(ck180) gt vth) and (v(ck270) gt vth))

  * The window opens 1 ps before the last release and closes 1 ps after the latest 21st rising
  * edge of an output from there, so that it holds at least 20 highs of each.
  let tfrom = tlast - 1p
  let tto = tfrom
  foreach out ck0 ck90 ck180 ck270
    unlet tend
    meas tran tend when v($out)=$&vth rise=21 td=$&tfrom
    if tend gt tto
      let tto = tend
    end
  end
  let tto = tto + 1p
end

* disable: the whole window, with the running outputs before en falls
if $disabling eq 0
  unlet toff
  meas tran toff when v($enable)=$&vth fall=1 td=$&event_from
  if toff gt event_to
    echo error: release: en does not fall between tfrom and tto
  end
  let tfrom = event_from
  let tto = event_to
end

set outputs = ( ck0 ck90 ck180 ck270 )
.endc
.include levels.inc
.control

* figures after enable
if ($enabling eq 0) and (levels_failed eq 0)
  let first_width_err_pct = 100*vecmax(abs(first_fall - released - period/2))/period

  * every high and low of each output in the window up to the end of its 20th high
  let index = vector(length(pulse_high))
  let keep = 0*pulse_high
  let position = 0
  foreach out ck0 ck90 ck180 ck270
    let highs = pulse_high and (pulse_output eq position)
    let rank = floor(avg(highs)*(index + 1) + 0.5)
    let last_end = vecmax(pulse_end*(highs and (rank eq 20)))
    let keep = keep or ((pulse_output eq position) and (pulse_end le last_end))
    let position = position + 1
  end
  let width_err_pct = 100*vecmax(pulse_error*keep)/period
  let min_peak_pct = 100*vecmin(pulse_level + 1e3*(1 - pulse_high*keep))/vsup
  let max_valley_pct = 100*vecmax(pulse_level - 1e3*(1 - (1 - pulse_high)*keep))/vsup
  print first_edge_ns release_order all_high first_width_err_pct width_err_pct min_peak_pct max_valley_pct
  if $noready ne 0
    unlet tready
    meas tran tready when v($ready)=$&vth rise=1 td=$&ten
    let ready_ns = 1e9*(tready - ten)
    let ready_lag_ns = 1e9*(tready - tlast)
    print ready_ns ready_lag_ns
  end
end

* figures after disable, from each output's last falling edge and the high before it
if ($disabling eq 0) and (levels_failed eq 0)
  let last_fall = vector(4)
  let last_width = vector(4)
  let ends_low = 1
  let position = 0
  foreach out ck0 ck90 ck180 ck270
    let edge_time = edge_time_$out
    let edge_rise = edge_rise_$out
    let last = length(edge_time) - 1
    if edge_rise[last]
      let ends_low = 0
      let last = last - 1
    end
    let last_fall[position] = edge_time[last]
    let last_width[position] = edge_time[last] - edge_time[last - 1]
    let position = position + 1
  end
  let stop_order = ends_low and (last_fall[0] lt last_fall[1]) and (last_fall[1] lt last_fall[2]) and (last_fall[2] lt last_fall[3])
  let stop_width_err_pct = 100*vecmax(abs(last_width - period/2))/period
  let stop_ns = 1e9*(vecmax(last_fall) - toff)

  * every high in the window, so that a pulse cut short by an en pulse that did not stop the outputs shows
  let high_time_err_pct = 100*vecmax(pulse_error*pulse_high)/period
  print stop_order stop_width_err_pct stop_ns high_time_err_pct

  if $noready ne 0
    unlet tready_fall
    * The last fall of ready leads the final stop, also when a short en pulse came earlier in the window.
    meas tran tready_fall when v($ready)=$&vth fall=last
    let ready_lead_ns = 1e9*(vecmin(last_fall) - tready_fall)

    * longest time that an output sits low while ready is high
    let samples = length(time)
    let segment = vector(samples - 1)
    let inside = (time ge event_from) and (time le event_to)
    let longest = 0
    foreach out ck0 ck90 ck180 ck270
      let held = inside and (v($out) lt vth) and (v($ready) gt vth)
      let change = held[1, samples - 1] - held[0, samples - 2]
      let count = floor(mean(abs(change))*(samples - 1) + 0.5)
      let since = time[0]
      if count gt 0
        let order = sortorder((1 - abs(change))*samples + segment)
        let k = 0
        while k lt count
          let i = order[k]
          if change[i] gt 0
            let since = time[i + 1]
          else
            if time[i + 1] - since gt longest
              let longest = time[i + 1] - since
            end
          end
          let k = k + 1
        end
      end
      if held[samples - 1] and (time[samples - 1] - since gt longest)
        let longest = time[samples - 1] - since
      end
    end
    let held_while_ready = longest gt period
    print ready_lead_ns held_while_ready
  end
end
.endc
