# ------------------------------------------------------------------
# Makefile  WASP-TALLY benches, tests and sign-off
# ------------------------------------------------------------------
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt_1v20_27c
PYTHON  ?= python3

.PHONY: all dc sim patterns test pytest signoff pending clean

all: test

# ---------------------------------------------------------------- main job
dc: patterns
	signoff sim signoff/wasp_tally.toml dc --corner $(CORNER)

# one bench at one corner, e.g. make sim BENCH=gain1
sim: patterns
	signoff sim signoff/wasp_tally.toml $(BENCH) --corner $(CORNER)

# ---------------------------------------------------------------- generated bench inputs
patterns: benches/gen/gain1.inc
benches/gen/gain1.inc: benches/patterns.py
	$(PYTHON) benches/patterns.py

# ---------------------------------------------------------------- tests and sign-off
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q meas

signoff: patterns pending
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending (open items)"
	@cat signoff/pending

clean:
	rm -rf build
