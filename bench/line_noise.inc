* start-up noise on every line node, sigma of the noise bench at tt for 5 ps steps
.param inoise=5.3u
ina0 0 xdut.a0 dc 0 trrandom(2 5p 0 {inoise} 0)
ina1 0 xdut.a1 dc 0 trrandom(2 5p 0 {inoise} 0)
ina2 0 xdut.a2 dc 0 trrandom(2 5p 0 {inoise} 0)
ina3 0 xdut.a3 dc 0 trrandom(2 5p 0 {inoise} 0)
ina4 0 xdut.a4 dc 0 trrandom(2 5p 0 {inoise} 0)
ina5 0 xdut.a5 dc 0 trrandom(2 5p 0 {inoise} 0)
ina6 0 xdut.a6 dc 0 trrandom(2 5p 0 {inoise} 0)
ina7 0 xdut.a7 dc 0 trrandom(2 5p 0 {inoise} 0)
inb0 0 xdut.b0 dc 0 trrandom(2 5p 0 {inoise} 0)
inb1 0 xdut.b1 dc 0 trrandom(2 5p 0 {inoise} 0)
inb2 0 xdut.b2 dc 0 trrandom(2 5p 0 {inoise} 0)
inb3 0 xdut.b3 dc 0 trrandom(2 5p 0 {inoise} 0)
inb4 0 xdut.b4 dc 0 trrandom(2 5p 0 {inoise} 0)
inb5 0 xdut.b5 dc 0 trrandom(2 5p 0 {inoise} 0)
inb6 0 xdut.b6 dc 0 trrandom(2 5p 0 {inoise} 0)
inb7 0 xdut.b7 dc 0 trrandom(2 5p 0 {inoise} 0)
