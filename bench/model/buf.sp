ringclock_buf input admittance at a tap, enabled, outputs into 50 fF

.include header.spice
.include cells.spice
.include level.inc

vsupply vdd 0 {vdd}
ven enp 0 {vdd}
ren enp en 50
xdut ina inb outa outb en vdd 0 ringclock_buf
cla outa 0 50f
clb outb 0 50f

* taps at the ring's working level, opposite phases as a and b carry them
vina ina 0 dc {level} ac 1
vinb inb 0 dc {level} ac -1

.control
op
let current_ma = -i(vsupply)*1e3
print current_ma

* high range at 4.6 GHz, low range at 3.1 GHz
foreach frequency 4.6e9 3.1e9
  if $frequency gt 4e9
    set range = high
  else
    set range = low
  end
  ac lin 1 $frequency $frequency
  let y_in = -i(vina)/v(ina)
  let g_in_ms = real(y_in)*1e3
  let c_in_ff = imag(y_in)/(2*pi*$frequency)*1e15
  echo "g_in_{$range}_ms = $&g_in_ms"
  echo "c_in_{$range}_ff = $&c_in_ff"
end
.endc

.end
