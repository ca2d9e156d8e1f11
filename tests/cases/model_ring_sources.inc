* ideal taps for the model bench's ring figures, a 4 GHz wave from 0.1 ns, its sizes set by each case


va0 xdut.a0 0 sin(0 {tap0} 4G 0.1n {damping} 0)
vb0 xdut.b0 0 0
va4 xdut.a4 0 sin(0 {tap4} 4G 0.1n {damping} {-lag4})
vb4 xdut.b4 0 0

.control
let early_from = 0.35e-9
let early_to = 0.6e-9
let later_to = 0.85e-9
.endc

.tran 1p 9n
