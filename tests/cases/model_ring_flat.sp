model ring figures, no wave on the line
.param tap0=0 tap4=0 lag4=90 damping=0
.include model_ring_sources.inc
.include ../../bench/model/ring_figures.inc
.end
