# ------------------------------------------------------------------
# Makefile  WASP-TALLY benches, tests and sign-off
# ------------------------------------------------------------------
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt_1v20_27c
PYTHON  ?= python3

.PHONY: all deps dc sim crossings patterns test pytest signoff pending clean

all: test

# ---------------------------------------------------------------- Python packages
# Installed only where missing, so a fresh clone needs no other set-up.
deps:
	@$(PYTHON) -c "import numpy, scipy, pytest" 2>/dev/null || \
	    $(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore numpy scipy pytest

# ---------------------------------------------------------------- main job
dc: deps patterns
	signoff sim signoff/wasp_tally.toml dc --corner $(CORNER)

# one bench at one corner, e.g. make sim BENCH=gain1
sim: deps patterns
	signoff sim signoff/wasp_tally.toml $(BENCH) --corner $(CORNER)

# ---------------------------------------------------------------- crossing corners (outside CI)
CROSSINGS       := ss_1v26_m20c ff_1v14_85c ss_1v14_m20c_bcs ff_1v26_85c_wcs
CROSSING_BENCHES := clkgen comp bootsw stab1 stab2 startup gain1 gain2

crossings: deps patterns
	@for corner in $(CROSSINGS); do \
	    signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $$corner \
	        --out build/crossings/$$corner || exit 1; \
	done

# ---------------------------------------------------------------- generated bench inputs
patterns: benches/gen/gain1.inc
benches/gen/gain1.inc: benches/patterns.py
	$(PYTHON) benches/patterns.py

# ---------------------------------------------------------------- tests and sign-off
test: pytest signoff

pytest: deps
	$(PYTHON) -m pytest -q meas

signoff: deps patterns pending
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending (open items)"
	@cat signoff/pending

clean:
	rm -rf build
