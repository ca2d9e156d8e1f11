model ring figures, clockwise wave of constant amplitude
.param tap0=0.4 tap4=0.4 lag4=90 damping=0
.include model_ring_sources.inc
.include ../../bench/model/ring_figures.inc
.end
