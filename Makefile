PYTHON ?= python3
CORNER ?= tt
MODE ?= ds
N ?= 12

.PHONY: all test signoff check transistor-loop osc supply-drift model fit logic flow layout-plot model-loop noise tables plots dev-loop crossings wires wires-table seeds bench-times clean

all: test

test:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, after the open items it carries
signoff:
	@echo "== signoff/pending"; cat signoff/pending
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    echo "== signoff run $$config"; signoff run $$config; done

check: test signoff

# the loop bench at one corner: ring fit, settling run with the fitted ring, ten cycles on
# transistors and the model comparison; about 30 to 36 minutes alone
transistor-loop:
	$(PYTHON) -m benches.loop --corner $(CORNER)

osc:
	$(PYTHON) -m benches.osc --corner $(CORNER)

# the band chosen at one supply end, read at the other end at both temperature ends
supply-drift:
	$(PYTHON) -m benches.supply_drift --corner $(CORNER)

model:
	$(PYTHON) -m benches.model_bench --corner $(CORNER)

# the model bench's block runs and fit, kept as tests/cases/fitted_CORNER.json
fit:
	$(PYTHON) -m benches.model_bench --corner $(CORNER) --fit-out tests/cases/fitted_$(CORNER).json

# the logic in Icarus closed around the fitted model of every corner, and its reset test
logic:
	$(PYTHON) -m benches.logic

# the logic through the stock OpenROAD flow for asap7, one thread, into build/flow
flow:
	$(PYTHON) -m benches.flow --workdir build/flow

# doc/plots/logic_layout.png from the GDS of `make flow`, drawn by KLayout
layout-plot:
	$${PYTHON_EXE:-python3} benches/plot_layout.py

# the loop model alone on a fitted file: figures and the lock transient after the step
model-loop:
	$(PYTHON) -m model --params tests/cases/fitted_$(CORNER).json --mode $(MODE) --n $(N)

# noise estimate at the loop bench's lock point; RING names a JSON of the ring's L(f)
noise:
	$(PYTHON) -m benches.loop_noise --corner $(CORNER) $(if $(RING),--ring $(RING))

tables:
	$(PYTHON) -m benches.tables --corner all --out doc/tables

# NOISE names the model bench's noise.json of every corner; the plot takes the worst
NOISE ?= $(wildcard build/signoff/*/spec/model/*/noise.json)

plots:
	$(PYTHON) -m benches.plot_tuning
	$(PYTHON) -m benches.plot_lock
	$(PYTHON) -m benches.plot_phase_noise $(NOISE)

# behavioural and transistor cells mixed, e.g. make dev-loop TRANSISTOR=ring_vco,pfd
dev-loop:
	$(PYTHON) -m benches.dev.loop --transistor "$(TRANSISTOR)"

# shortest benches at the crossings, outside CI; a part: make crossings BENCHES=release CROSSINGS=slow_cold
crossings:
	$(PYTHON) -m benches.crossings $(if $(BENCHES),--benches $(BENCHES)) $(if $(CROSSINGS),--crossings $(CROSSINGS))

# every corner bench at 1x and 2x wire loads, outside CI, and the margins table in the datasheet;
# one bench after another, its three corners at once; a part: make wires LOADS=2x BENCHES=model;
# the table alone from build/wires: make wires-table
wires:
	$(PYTHON) -m benches.margins $(if $(LOADS),--loads $(LOADS)) $(if $(BENCHES),--benches $(BENCHES))

wires-table:
	$(PYTHON) -m benches.margins --table-only

# static phase error and spur over 30 mismatch seeds, outside CI; 45 to 60 minutes of one core a corner
SEED_CORNERS ?= tt ss_hot ff_cold

seeds:
	@set -e; for corner in $(SEED_CORNERS); do \
	    $(PYTHON) -m benches.seeds --corner $$corner --workdir build/seeds/$$corner; done

# each bench's minutes in the last whole sign-off run, into the datasheet; RUN names the run
RUN ?= the last whole sign-off run
bench-times:
	$(PYTHON) -m benches.bench_times build/signoff/hueds --run "$(RUN)" --datasheet doc/datasheet.md

clean:
	rm -rf build
