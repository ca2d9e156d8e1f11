SIGNOFF_CONFIG = signoff/ringclock.toml
JOBS ?= $(shell nproc)

.PHONY: check test sim sim-low signoff sweep sweep-slow sweep-fast plots

# what CI runs
check:
	mkdir -p build
	scripts/check.sh

test:
	python3 tests/run_cases.py

sim:
	signoff sim $(SIGNOFF_CONFIG) osc_high --corner tt --samples 0

sim-low:
	signoff sim $(SIGNOFF_CONFIG) osc_low --corner tt --samples 0

signoff:
	signoff run $(SIGNOFF_CONFIG)

# runs outside CI, recorded under doc/runs
sweep:
	JOBS=$(JOBS) CORNER=tt scripts/direction_sweep.sh

sweep-slow:
	JOBS=$(JOBS) CORNER=slow scripts/direction_sweep.sh

sweep-fast:
	JOBS=$(JOBS) CORNER=fast scripts/direction_sweep.sh
