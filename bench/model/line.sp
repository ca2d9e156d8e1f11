ringclock_line series branch, shunt capacitance and shunt loss of one section

.include header.spice
.include cells.spice

* branch: a0 driven, every other node at ac ground, so only la0 carries current into a1
xbranch ba0 ba1 ba2 ba3 ba4 ba5 ba6 ba7 bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 0 ringclock_line
vba0 ba0 0 dc 0 ac 1
vba1 ba1 0 dc 0 ac 0
vba2 ba2 0 dc 0 ac 0
vba3 ba3 0 dc 0 ac 0
vba4 ba4 0 dc 0 ac 0
vba5 ba5 0 dc 0 ac 0
vba6 ba6 0 dc 0 ac 0
vba7 ba7 0 dc 0 ac 0
vbb0 bb0 0 dc 0 ac 0
vbb1 bb1 0 dc 0 ac 0
vbb2 bb2 0 dc 0 ac 0
vbb3 bb3 0 dc 0 ac 0
vbb4 bb4 0 dc 0 ac 0
vbb5 bb5 0 dc 0 ac 0
vbb6 bb6 0 dc 0 ac 0
vbb7 bb7 0 dc 0 ac 0

* shunt: every node at +1 on a and -1 on b, so the series branches carry nothing but the crossover
xshunt sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 0 ringclock_line
vsa0 sa0 0 dc 0 ac 1
vsa1 sa1 0 dc 0 ac 1
vsa2 sa2 0 dc 0 ac 1
vsa3 sa3 0 dc 0 ac 1
vsa4 sa4 0 dc 0 ac 1
vsa5 sa5 0 dc 0 ac 1
vsa6 sa6 0 dc 0 ac 1
vsa7 sa7 0 dc 0 ac 1
vsb0 sb0 0 dc 0 ac -1
vsb1 sb1 0 dc 0 ac -1
vsb2 sb2 0 dc 0 ac -1
vsb3 sb3 0 dc 0 ac -1
vsb4 sb4 0 dc 0 ac -1
vsb5 sb5 0 dc 0 ac -1
vsb6 sb6 0 dc 0 ac -1
vsb7 sb7 0 dc 0 ac -1

.control
* high range at 4.6 GHz, low range at 3.1 GHz
foreach frequency 4.6e9 3.1e9
  if $frequency gt 4e9
    set range = high
  else
    set range = low
  end
  ac lin 1 $frequency $frequency
  let omega = 2*pi*$frequency

* branch impedance
  let z = 1/i(vba1)
  let r_ohm = real(z)
  let l_ph = imag(z)/omega*1e12

* the crossover branches a7 to b0 and b7 to a0 see the full differential voltage, 8/z in the sum
  let y_total = 0
  foreach node a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7
    let y_total = y_total - i(vs$node)/v(s$node)
  end
  let c_ff = imag(y_total - 8/z)/16/omega*1e15
  let g_ms = real(-i(vsa1)/v(sa1))*1e3
  echo "r_{$range}_ohm = $&r_ohm"
  echo "l_{$range}_ph = $&l_ph"
  echo "c_{$range}_ff = $&c_ff"
  echo "g_{$range}_ms = $&g_ms"
end
.endc

.end
