# The project's own Python, made from requirements.txt when it is missing or older
VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIG := signoff/ondaq.toml
CORNER ?= tt
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/%.spice)
SIGNOFF_BENCHES := ring loop model rbuf modes
BLOCK_BENCHES := pump bias div outbuf count

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec

.PHONY: all venv netlist test pytest signoff clean loop-whole crossings mismatch $(SIGNOFF_BENCHES) $(BLOCK_BENCHES)

all: venv netlist

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

netlist: $(NETLISTS)

# xschem needs a ~/.xschem folder, and exits 1 with no netlist without one
build/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/sym/*.sym)
	@mkdir -p build "$$HOME/.xschem"
	xschem -n -s -q -x --rcfile xschem/xschemrc -o build $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

test: venv netlist
	status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

signoff: venv netlist
	@mkdir -p build
	started=$$(date +%s); status=0; \
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log || status=$$?; \
	echo "signoff run: wall time $$(( $$(date +%s) - started )) s"; \
	exit $$status

# one sign-off bench at one corner
$(SIGNOFF_BENCHES): venv netlist
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the loop bench with the whole transistor loop from the 200 ps step to lock, outside CI
loop-whole: venv netlist
	@mkdir -p build/runs/whole_$(CORNER)
	SIGNOFF_CORNER=$(CORNER) SIGNOFF_DIR=build/runs/whole_$(CORNER) $(PYTHON) -u -m ondaq.bench_loop --whole \
		| tee build/runs/whole_$(CORNER)/bench.log

# block benches at the crossings of the ranges, once, outside CI
crossings: venv netlist
	$(PYTHON) -u -m ondaq.crossings | tee build/crossings.log

# the held-open core's span at the ends of temperature and supply, tt, ss and ff, outside CI
.PHONY: span
span: venv netlist
	$(PYTHON) -u -m ondaq.crossings --span-only -j 4 | tee build/span.log

# the rbuf bench on seeds 1 to 20 at one corner (tt unless CORNER is given), outside CI; the
# record is mismatch.log, which opens with the run's date and commit, and rbuf_seeds.json
mismatch: venv netlist
	@mkdir -p build/runs/mismatch_$(CORNER)
	{ echo "make mismatch at $(CORNER), begun $$(date -u '+%Y-%m-%d %H:%M') UTC on $$(git rev-parse --short HEAD)"; \
	SIGNOFF_CORNER=$(CORNER) SIGNOFF_DIR=build/runs/mismatch_$(CORNER) $(PYTHON) -u -m ondaq.bench_rbuf --seeds 1-20; } \
		2>&1 | tee build/runs/mismatch_$(CORNER)/mismatch.log

# hcount counting in the whole core at the corner's top and bottom rates, outside CI
.PHONY: count-core
count-core: venv netlist
	@mkdir -p build/runs/count_core_$(CORNER)
	SIGNOFF_CORNER=$(CORNER) SIGNOFF_DIR=build/runs/count_core_$(CORNER) $(PYTHON) -u -m ondaq.bench_count --core \
		| tee build/runs/count_core_$(CORNER)/bench.log

# bandsearch's probe counts at vmid in the whole core, at the loop bench's band and the two
# above it, outside CI; HOLD_LOW=1 keeps the pfd running, as it ran before hold
.PHONY: forced-counts
FORCED_RUN = build/runs/forced_$(CORNER)$(if $(HOLD_LOW),_holdlow)
forced-counts: venv netlist
	@mkdir -p $(FORCED_RUN)
	SIGNOFF_CORNER=$(CORNER) SIGNOFF_DIR=$(FORCED_RUN) $(PYTHON) -u -m ondaq.bench_forced $(if $(HOLD_LOW),--hold-low) \
		2>&1 | tee $(FORCED_RUN)/bench.log

# the band map at 125 C and 0.735 V at one corner, for the tile data, outside CI
.PHONY: crossing-map
crossing-map: venv netlist
	@mkdir -p build/runs/crossing_$(CORNER)
	SIGNOFF_CORNER=$(CORNER) SIGNOFF_DIR=build/runs/crossing_$(CORNER) $(PYTHON) -u -m ondaq.bench_ring --crossing \
		| tee build/runs/crossing_$(CORNER)/bench.log

# block benches outside sign-off
$(BLOCK_BENCHES): venv netlist
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m ondaq.bench_$@

clean:
	rm -rf build

# the logic bench outside sign-off: cocotb cases, reset test and measurement tests
.PHONY: logic
logic: venv
	@mkdir -p build/runs/logic
	SIGNOFF_DIR=build/runs/logic $(PYTHON) -u -m ondaq.bench_logic | tee build/runs/logic/bench.log

# the tile model's band map and gains from one ring and one model run at each of tt, ss and ff,
# and the band maps of make crossing-map
.PHONY: tile-data
TILE_RUNS ?= $(wildcard build/runs/ring_* build/runs/model_* build/runs/crossing_*)
tile-data: venv
	$(PYTHON) -m ondaq.tile_data $(TILE_RUNS)
