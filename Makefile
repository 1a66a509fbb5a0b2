# goulockringpll build and checks
PYTHON ?= python3
SIGNOFF ?= signoff
# long targets print each ngspice run's transient time under build/ once a minute
PROGRESS = $(PYTHON) scripts/progress.py --

.PHONY: all setup cosim test loop signoff clean

all: cosim

# installs missing tools and Python packages; every target below starts with it
setup:
	PYTHON=$(PYTHON) bash scripts/setup.sh

include rtl/Makefile.cosim

$(COSIM_LIB): | setup

test: setup cosim
	$(PYTHON) -m pytest -q tests

loop: setup cosim
	$(PROGRESS) $(SIGNOFF) sim signoff/pll.toml loop --corner tt --out build/sim/loop_tt

# the whole transistor loop from the exact 100 ps start in place of the two-run form, at one corner
# (make loop-whole CORNER=ss; about 40 minutes of CPU a corner)
.PHONY: loop-whole
CORNER ?= tt
loop-whole: setup cosim
	LOOP_FORM=whole $(PROGRESS) $(SIGNOFF) sim signoff/pll.toml loop --corner $(CORNER) --out build/sim/loop_whole_$(CORNER)

signoff: setup cosim
	$(PROGRESS) $(SIGNOFF) run signoff/pll.toml

# ring tuning at tt for the logic bench's plant, from the vco testbench (about 8 minutes of CPU)
.PHONY: tuning-table
tuning-table: setup
	$(PROGRESS) $(PYTHON) tests/cases/make_ring_tuning.py

clean:
	rm -rf build

# ring, pump offset and 20-cycle loop runs at maximum steps of 1 to 5 ps, written to doc/timestep.rst
.PHONY: timestep
timestep: setup cosim
	$(PROGRESS) $(PYTHON) scripts/timestep.py

# the datasheet's table of every row, from a sign-off run's values
# (make datasheet-table VALUES=build/signoff/pll/spec/values.csv RUN="the sign-off run of commit X")
.PHONY: datasheet-table
datasheet-table:
	$(PYTHON) scripts/datasheet_table.py $(VALUES) --run "$(RUN)"

# one transistor wake at tt and 125 C from the held standby state to its relock, written to doc/wake_run.rst
# (about 35 minutes of CPU)
.PHONY: wake-run
wake-run: setup cosim
	$(PROGRESS) $(PYTHON) scripts/wake_run.py --corner tt

# pll_ctrl through the stock OpenROAD flow for ASAP7 and STA at both corners, in build/flow (about 5 minutes)
.PHONY: flow
flow: setup
	$(PYTHON) bench/flow.py

# every range and band of the ring at both window ends, one corner after another (about an hour of CPU
# a corner), recorded in doc/osc_sweep.csv; OSC_SWEEP_FLAGS takes --temp or --wire-scale
.PHONY: osc-sweep tuning-curves
OSC_CORNERS ?= tt ss ff
osc-sweep: setup
	$(PROGRESS) $(PYTHON) scripts/osc_sweep.py $(OSC_CORNERS) $(OSC_SWEEP_FLAGS)

tuning-curves: setup
	$(PYTHON) scripts/tuning_curves.py

# every bench at every corner with the wire loads at 1 and 2, one run at a time, then doc/wire_margins.rst
.PHONY: wire-margins wire-margins-report
wire-margins: setup cosim
	OSC_FULL=1 SIGNOFF=$(SIGNOFF) $(PROGRESS) $(PYTHON) scripts/wire_margins.py sims
	$(PYTHON) scripts/wire_margins.py report

wire-margins-report:
	$(PYTHON) scripts/wire_margins.py report

# the same report with the runs at 1 taken from a whole sign-off run, so only the doubled loads are simulated
# (make wire-margins-from-signoff COMMIT=abc1234, after signoff run signoff/pll.toml at that commit)
.PHONY: wire-margins-from-signoff
wire-margins-from-signoff: setup cosim
	$(PYTHON) scripts/wire_margins.py adopt --signoff build/signoff/pll --commit $(COMMIT)
	OSC_FULL=1 SIGNOFF=$(SIGNOFF) $(PROGRESS) $(PYTHON) scripts/wire_margins.py sims --wire 2
	$(PYTHON) scripts/wire_margins.py report

# every block bench at the crossings and the loop at the passive two, outside CI, then doc/crossings.rst
.PHONY: crossings crossings-report
crossings: setup cosim
	SIGNOFF=$(SIGNOFF) $(PROGRESS) $(PYTHON) scripts/crossings.py sims
	$(PYTHON) scripts/crossings.py report

crossings-report:
	$(PYTHON) scripts/crossings.py report

# the model's relock after standby at tt 125 C, from block runs and the droop run there, into doc/relock.png
.PHONY: relock-plot
relock-plot: setup
	$(PROGRESS) $(PYTHON) scripts/relock_plot.py

# start, loop, standby and wake decks cut 16 ns after the ring's start from its cut state, at every corner,
# both temperatures and both passive crossings, three runs at a time, then doc/wake_counts.rst
# (WAKE_COUNTS_FLAGS takes --out, --option, --deck, --condition or --workers)
.PHONY: wake-counts wake-counts-report
wake-counts: setup cosim
	$(PROGRESS) $(PYTHON) scripts/wake_counts.py sims $(WAKE_COUNTS_FLAGS)
	$(PYTHON) scripts/wake_counts.py report $(WAKE_COUNTS_REPORT_FLAGS)

wake-counts-report:
	$(PYTHON) scripts/wake_counts.py report $(WAKE_COUNTS_REPORT_FLAGS)
