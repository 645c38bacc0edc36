# ==============================================================================
# Makefile  --  DUMAQ builds, benches and checks
# ==============================================================================
PYTHON  ?= python3
CORNER  ?= $(or $(DUMAQ_CORNER),typ)
export PYTHONPATH := $(CURDIR)
REQS    := build/requirements.stamp

.PHONY: all check test signoff loop supply dco div-check phase-shares divm-check tdc-check model dco-noise dco-start dco-linearity iref-check behav cosim logic flow plant-tables plant-timing clean

all: check

# Python packages, installed once on a fresh machine
$(REQS): requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p $(dir $@)
	touch $@

# ------------------------------------------------------------------------------
# Checks (the README's test command)
# ------------------------------------------------------------------------------
check: test signoff

test: $(REQS)
	$(PYTHON) -m pytest -q tests

# Both configurations side by side: dumaq on every core and one more (CORES),
# div2's six runs two at a time beside it (DIV2_CORES), so CI's time is not
# their sum; every bench but the loop runs under nice -n 19, so div2's wait
# while the loop holds the cores. div2's output follows dumaq's, and each run
# keeps its exit status.
CORES      ?= $(shell echo $$(( $$(nproc) + 1 )))
DIV2_CORES ?= 2

signoff: $(REQS) layout
	@echo "---- signoff/pending"
	@cat signoff/pending
	@mkdir -p build
	@echo "signoff run -j $(CORES) signoff/dumaq.toml, with signoff run -j $(DIV2_CORES) signoff/div2.toml beside it"
	@signoff run -j $(DIV2_CORES) signoff/div2.toml > build/signoff-div2.out 2>&1 & div2=$$!; \
	signoff run -j $(CORES) signoff/dumaq.toml; dumaq_status=$$?; \
	wait $$div2; div2_status=$$?; \
	echo "---- signoff run -j $(DIV2_CORES) signoff/div2.toml"; \
	cat build/signoff-div2.out; \
	echo "---- exit status: signoff/dumaq.toml $$dumaq_status, signoff/div2.toml $$div2_status"; \
	test $$dumaq_status -eq 0 && test $$div2_status -eq 0

# ------------------------------------------------------------------------------
# Layout: div2 drawn from its script, the GDS in build/ only
# ------------------------------------------------------------------------------
.PHONY: layout layout-png div2-start
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: build/layout/div2.gds

build/layout/div2.gds: layout/div2.py
	@mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/div2.py

# the drawn div2's capacitance-only netlist, for the benches run by hand
.PHONY: extract
extract: build/layout/div2.gds
	signoff extract signoff/div2.toml

# the extraction's capacitance table, into the layout notes
.PHONY: caps
# the drawn corrector's settled nodes at each condition, the benches' start
div2-start: $(REQS) extract
	DUMAQ_DIV2=build/extracted/div2.spice $(PYTHON) benches/div2_start.py

caps: extract
	$(PYTHON) layout/cap_table.py --into doc/div2_layout.md

# generates doc/div2_layout.png from the GDS
layout-png: build/layout/div2.gds
	KLAYOUT_PATH=$(KLAYOUT_TECH) GDS=build/layout/div2.gds PNG=doc/div2_layout.png WIDTH=900 HEIGHT=1200 TEXTS=1 \
		klayout -zz -r layout/gds_png.py

# ------------------------------------------------------------------------------
# Main job: the whole transistor loop at one corner, or at all three
# ------------------------------------------------------------------------------
# Each run, failed or not, is appended to doc/loop_runs.md with its commit and
# date. make -j3 loop-all runs the corners side by side (two ngspice each).
.PHONY: loop-all loop-typ loop-slow loop-fast

# the whole loop by hand simulates the drawn div2, as signoff's benches do
loop: $(REQS) extract
	DUMAQ_CORNER=$(CORNER) DUMAQ_DIV2=build/extracted/div2.spice $(PYTHON) benches/loop.py --record doc/loop_runs.md

loop-all: loop-typ loop-slow loop-fast

loop-typ loop-slow loop-fast: $(REQS) extract
	DUMAQ_CORNER=$(@:loop-%=%) DUMAQ_DIV2=build/extracted/div2.spice $(PYTHON) benches/loop.py --record doc/loop_runs.md

# The whole transistor loop through a hop from M = 10 to 9, started in lock, and
# through a cold start from the band search (README, section 3.5); each run is
# appended to doc/loop_runs.md. STOP_US=T ends a run early, as a short test.
.PHONY: hop cold-start
HOP_STOP := $(if $(STOP_US),--stop-us $(STOP_US))

hop: $(REQS) extract
	DUMAQ_CORNER=$(CORNER) DUMAQ_DIV2=build/extracted/div2.spice $(PYTHON) benches/loop_hop.py hop $(HOP_STOP) --record doc/loop_runs.md

cold-start: $(REQS) extract
	DUMAQ_CORNER=$(CORNER) DUMAQ_DIV2=build/extracted/div2.spice $(PYTHON) benches/loop_hop.py cold-start $(HOP_STOP) --record doc/loop_runs.md

# The DCO's frequency and the TDC's step at 1.14, 1.20 and 1.26 V (model/supply.py takes them)
supply:
	DUMAQ_CORNER=$(CORNER) $(PYTHON) benches/supply.py

behav:
	$(PYTHON) benches/behav/run_behav.py

cosim:
	bash tb/build_cosim.sh build/cosim

# The logic bench: cocotb cases around the plant model (failed cases counted)
logic: $(REQS)
	$(PYTHON) tb/logic_bench.py

# The logic through OpenROAD-flow-scripts for ihp-sg13g2 (build/flow), then its
# slack at slow and fast, router violations, cells, area and power at typ
FLOW_CORES ?= 2
flow:
	$(PYTHON) flow/flow.py --cores $(FLOW_CORES)

# generates doc/flow_layout.png from the flow's GDS
.PHONY: flow-png
flow-png:
	KLAYOUT_PATH=$(KLAYOUT_TECH) GDS=build/flow/results/ihp-sg13g2/dumaq_ctrl/base/6_final.gds PNG=doc/flow_layout.png \
		klayout -zz -r layout/gds_png.py

# ------------------------------------------------------------------------------
# Block benches by hand (one corner)
# ------------------------------------------------------------------------------
dco:
	DUMAQ_CORNER=$(CORNER) $(PYTHON) benches/dco.py

div-check:
	DUMAQ_CORNER=$(CORNER) $(PYTHON) benches/div_check.py

# the clock-buffer bench's quadrature error under mismatch, block by block
phase-shares:
	DUMAQ_CORNER=$(CORNER) $(PYTHON) benches/phase_shares.py --samples 30

divm-check:
	DUMAQ_CORNER=$(CORNER) $(PYTHON) benches/divm_check.py

tdc-check:
	DUMAQ_CORNER=$(CORNER) $(PYTHON) benches/tdc_check.py

# The model bench: block figures at the corner, then the phase-domain model (about 5 min with four simulations side by side)
model:
	DUMAQ_CORNER=$(CORNER) $(PYTHON) benches/model.py

# The DCO's drift from 200 ns to 2 us after en rises and after a one-band step, each against the run's
# own last 200 ns (drift_enable_ppm, drift_band_ppm; sign-off holds them to 50 ppm)
dco-start:
	DUMAQ_CORNER=$(CORNER) $(PYTHON) benches/dco_start.py

# The fine DAC's local gain per LSB at nine codes in the bands of M = 5, 7 and 10 (fine_gain_dev_pct)
dco-linearity:
	DUMAQ_CORNER=$(CORNER) $(PYTHON) benches/dco_step.py --linearity

# The current reference's unit current, bias voltages and start-up
iref-check:
	DUMAQ_CORNER=$(CORNER) $(PYTHON) benches/iref_check.py

# The DCO's phase noise by source at 1 GHz, with its plot
dco-noise:
	DUMAQ_CORNER=$(CORNER) $(PYTHON) benches/dco_noise.py --plot doc/phase_noise.png

# The plant's corner tables from the dco bench, the phase-noise bench and the plant's timing
# (about 18 min a corner at typ, 2 cores)
plant-tables:
	$(PYTHON) model/make_tables.py --jobs 2

# The plant's timing alone: tau, the lock point, the stale and flux windows, the counter's sampling
# instant and divm's FB latency, as the tables take them (about 7 min at typ, 2 cores)
plant-timing:
	DUMAQ_CORNER=$(CORNER) DUMAQ_JOBS=2 $(PYTHON) benches/plant_timing.py

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# The divider bench and div2's static hold, by hand at one corner
# ------------------------------------------------------------------------------
.PHONY: div-bench div2-hold
div-bench:
	DUMAQ_CORNER=$(CORNER) $(PYTHON) benches/div_bench.py

div2-hold:
	DUMAQ_CORNER=$(CORNER) $(PYTHON) benches/div2_hold.py
