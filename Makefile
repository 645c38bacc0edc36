# ==============================================================================
# Makefile  --  DUMAQ builds, benches and checks
# ==============================================================================
PYTHON  ?= python3
CORNER  ?= typ
export PYTHONPATH := $(CURDIR)

.PHONY: all check test signoff loop dco dco-sweep div-check divm-check tdc-check behav cosim clean

all: check

# ------------------------------------------------------------------------------
# Checks (the README's test command)
# ------------------------------------------------------------------------------
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "---- signoff/pending"
	@cat signoff/pending
	signoff run signoff/dumaq.toml

# ------------------------------------------------------------------------------
# Main job: the transistor loop at one corner
# ------------------------------------------------------------------------------
loop:
	DUMAQ_CORNER=$(CORNER) $(PYTHON) benches/loop.py

behav:
	$(PYTHON) benches/behav/run_behav.py

cosim:
	bash tb/build_cosim.sh build/cosim

# ------------------------------------------------------------------------------
# Block benches by hand (one corner)
# ------------------------------------------------------------------------------
dco:
	DUMAQ_CORNER=$(CORNER) $(PYTHON) benches/dco.py

div-check:
	DUMAQ_CORNER=$(CORNER) $(PYTHON) benches/div_check.py

divm-check:
	DUMAQ_CORNER=$(CORNER) $(PYTHON) benches/divm_check.py

tdc-check:
	DUMAQ_CORNER=$(CORNER) $(PYTHON) benches/tdc_check.py

# The DCO bench at every corner and both temperature ends, recorded in doc/
dco-sweep:
	$(PYTHON) benches/sweep_dco.py doc/dco_sweep.md

clean:
	rm -rf build
