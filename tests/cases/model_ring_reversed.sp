model ring figures, tap 4 leads tap 0
.param tap0=0.4 tap4=0.4 lag4=270 damping=0
.include model_ring_sources.inc
.include ../../bench/model/ring_figures.inc
.end
