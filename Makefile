PYTHON ?= python3
CORNER ?= tt
MODE ?= ds
N ?= 12

.PHONY: all test signoff check loop osc model fit model-loop tables plots dev-loop clean

all: test

test:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, after the open items it carries
signoff:
	@echo "== signoff/pending"; cat signoff/pending
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    echo "== signoff run $$config"; signoff run $$config; done

check: test signoff

loop:
	$(PYTHON) -m benches.loop --corner $(CORNER)

osc:
	$(PYTHON) -m benches.osc --corner $(CORNER)

model:
	$(PYTHON) -m benches.model_bench --corner $(CORNER)

# the model bench's block runs and fit, kept as tests/cases/fitted_CORNER.json
fit:
	$(PYTHON) -m benches.model_bench --corner $(CORNER) --fit-out tests/cases/fitted_$(CORNER).json

# the loop model alone on a fitted file: figures and the lock transient after the step
model-loop:
	$(PYTHON) -m model --params tests/cases/fitted_$(CORNER).json --mode $(MODE) --n $(N)

tables:
	$(PYTHON) -m benches.tables --corner all --out doc/tables

plots:
	$(PYTHON) -m benches.plot_tuning
	$(PYTHON) -m benches.plot_lock

# behavioural and transistor cells mixed, e.g. make dev-loop TRANSISTOR=ring_vco,pfd
dev-loop:
	$(PYTHON) -m benches.dev_loop --transistor "$(TRANSISTOR)"

clean:
	rm -rf build
