* per-cycle levels and times of the outputs listed in the variable outputs, over tfrom to tto
.control
unlet high_min_pct low_max_pct out_swing_pct time_err_pct period pulses
let levels_failed = 0
let given = 0
let given = length(tfrom) + length(tto) + length(vsup)
if given ne 3
  echo error: levels: the vectors tfrom tto and vsup must be set first
  let levels_failed = 1
  let tfrom = 0
  let tto = 0
  let vsup = 0
end
if (tto le tfrom) or (vsup le 0)
  echo error: levels: empty window or no supply
  let levels_failed = 1
end
if $?outputs eq 0
  echo error: levels: the variable outputs must name the outputs
  let levels_failed = 1
  set outputs = ( none )
end
let vth = vsup/2
let samples = length(time)
let segment = vector(samples - 1)
let inside = (time[1, samples - 1] ge tfrom) and (time[0, samples - 2] le tto)

* crossings of every output inside the window
foreach out $outputs
  if levels_failed
    continue
  end
  let found = 0
  let found = length(v($out))
  if found ne samples
    echo error: levels: no vector v($out)
    let levels_failed = 1
    continue
  end
  let wave = v($out)
  let above = wave gt vth
  let change = (above[1, samples - 1] - above[0, samples - 2])*inside
  let count = floor(mean(abs(change))*(samples - 1) + 0.5)
  if count lt 3
    echo error: levels: v($out) has no complete high and low between tfrom and tto
    let levels_failed = 1
    continue
  end

  * Sorting on this key puts the crossing segments first, in time order.
  let order = sortorder((1 - abs(change))*samples + segment)
  let edge_time = vector(count)
  let edge_index = vector(count)
  let edge_rise = vector(count)
  let kept = 0
  let k = 0
  while k lt count
    let i = order[k]
    let t = time[i] + (vth - wave[i])*(time[i + 1] - time[i])/(wave[i + 1] - wave[i])
    if (t ge tfrom) and (t le tto)
      let edge_time[kept] = t
      let edge_index[kept] = i
      let edge_rise[kept] = change[i] gt 0
      let kept = kept + 1
    end
    let k = k + 1
  end
  if kept lt 3
    echo error: levels: v($out) has no complete high and low between tfrom and tto
    let levels_failed = 1
    continue
  end
  let edge_time_$out = edge_time[0, kept - 1]
  let edge_index_$out = edge_index[0, kept - 1]
  let edge_rise_$out = edge_rise[0, kept - 1]

  * rising and falling edges apart, for the period and the phase order
  let rises = vector(kept)
  let falls = vector(kept)
  let nrise = 0
  let nfall = 0
  let k = 0
  while k lt kept
    if edge_rise[k]
      let rises[nrise] = edge_time[k]
      let nrise = nrise + 1
    else
      let falls[nfall] = edge_time[k]
      let nfall = nfall + 1
    end
    let k = k + 1
  end
  let rise_$out = rises[0, nrise - 1]
  let fall_$out = falls[0, nfall - 1]
end

* period, the median spacing of the first output's rising edges
* The median keeps a start-up glitch or a missing edge from moving the reference of every pulse.
if levels_failed eq 0
  set lead = $outputs[1]
  let rises = rise_$lead
  let spacings = length(rises) - 1
  if spacings lt 1
    echo error: levels: v($lead) has fewer than two rising edges between tfrom and tto
    let levels_failed = 1
  else
    let spacing = rises[1, spacings] - rises[0, spacings - 1]
    if spacings eq 1
      let period = spacing
    else
      let sorted = sortorder(spacing)
      let period = (spacing[sorted[floor((spacings - 1)/2)]] + spacing[sorted[floor(spacings/2)]])/2
    end
  end
end

* every complete high and low: level over its middle half, time against half a period
if levels_failed eq 0
  let pulse_start = vector(samples)
  let pulse_end = vector(samples)
  let pulse_high = vector(samples)
  let pulse_level = vector(samples)
  let pulse_error = vector(samples)
  let pulse_output = vector(samples)
  let judged = 0
  let position = 0
  foreach out $outputs
    let wave = v($out)
    let edge_time = edge_time_$out
    let edge_index = edge_index_$out
    let edge_rise = edge_rise_$out
    let k = 0
    while k lt length(edge_time) - 1
      let ta = edge_time[k]
      let tb = edge_time[k + 1]
      let width = tb - ta
      let stretch = time[edge_index[k] + 1, edge_index[k + 1]]
      let values = wave[edge_index[k] + 1, edge_index[k + 1]]
      let middle = (stretch ge ta + width/4) and (stretch le tb - width/4)

      * A pulse shorter than a few time steps can have no sample in its middle half.
      if vecmax(middle) eq 0
        let middle = stretch ge ta
      end
      if edge_rise[k]
        let level = vecmin(values + 1e3*(1 - middle))
      else
        let level = vecmax(values - 1e3*(1 - middle))
      end

      let pulse_start[judged] = ta
      let pulse_end[judged] = tb
      let pulse_high[judged] = edge_rise[k]
      let pulse_level[judged] = level
      let pulse_error[judged] = abs(width - period/2)
      let pulse_output[judged] = position
      let judged = judged + 1
      let k = k + 1
    end
    let position = position + 1
  end
  let pulse_start = pulse_start[0, judged - 1]
  let pulse_end = pulse_end[0, judged - 1]
  let pulse_high = pulse_high[0, judged - 1]
  let pulse_level = pulse_level[0, judged - 1]
  let pulse_error = pulse_error[0, judged - 1]
  let pulse_output = pulse_output[0, judged - 1]

  let high_min_pct = 100*vecmin(pulse_level + 1e3*(1 - pulse_high))/vsup
  let low_max_pct = 100*vecmax(pulse_level - 1e3*pulse_high)/vsup
  let out_swing_pct = high_min_pct - low_max_pct
  let time_err_pct = 100*vecmax(pulse_error)/period
  let pulses = floor(mean(pulse_high)*judged + 0.5)
else
  echo error: levels: figures left undefined
  unlet high_min_pct low_max_pct out_swing_pct time_err_pct period pulses
end
.endc
