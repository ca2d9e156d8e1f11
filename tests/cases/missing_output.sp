clock figures, missing_output
.include clock_sources.inc
.save v(ck0) v(ck90) v(ck180) v(en) v(vdd) i(vdd) v(xdut.a0) v(xdut.b0) v(xdut.a4) v(xdut.b4)
.include ../../bench/clock_figures.inc
.end
