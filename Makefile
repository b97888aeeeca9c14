VENV := $(CURDIR)/.venv
PYTHON := $(VENV)/bin/python
export PATH := $(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUN := build/signoff/lane
# signoff starts up to this many bench runs at once (more than cores), so that the lane and the
# condition runs of the delay-line and ripple benches all begin within the first minutes; their ngspice
# runs share the machine's slots, one run a core (benches/spice.py), and the lane's go first. signoff's
# own deck benches run outside the slots, at the start.
SIGNOFF_JOBS := 16

.PHONY: venv lane test pytest signoff pending cpu results tables eye-doc channel-doc crossed lane-crossed

venv: $(VENV)/bin/activate

$(VENV)/bin/activate: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# SET-UP AND CI
lane: venv
	signoff sim signoff/lane.toml lane --corner tt

test: venv
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; $(MAKE) --no-print-directory cpu || status=1; exit $$status

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	@status=0; for config in $(CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; grep -v '^\s*\(#\|$$\)' signoff/pending || true

cpu: venv
	$(PYTHON) tools/cpu_table.py $(RUN)

# DOCUMENTS
results: venv
	$(PYTHON) -m tools.results $(RUN) --run "$(RUN_NAME)"

tables: venv
	$(PYTHON) benches/tables/build.py

eye-doc: venv
	signoff sim signoff/lane.toml eye --corner tt --at temp=27 --out build/signoff/eye-doc
	$(PYTHON) -m benches.eye --doc build/signoff/eye-doc/spec/eye/tt_temp_27.0

channel-doc: venv
	signoff sim signoff/lane.toml channel --corner tt --out build/signoff/channel-doc
	$(PYTHON) channels/plot_loss.py build/signoff/channel-doc/spec/channel/tt

# CROSSED CORNERS, OUTSIDE CI
crossed: venv
	$(PYTHON) tools/crossed.py blocks

lane-crossed: venv
	$(PYTHON) tools/crossed.py lane

# MODE CHOICE OVER SEED OFFSETS, OUTSIDE CI
.PHONY: logic-seeds
logic-seeds: venv
	$(PYTHON) -m benches.logic_bench.seeds --first 0 --count 32 --jobs 2

# DELAY LINE POWER BY PART, OUTSIDE CI
.PHONY: delayline-power
delayline-power: venv
	signoff sim signoff/outside/lane.toml delayline_power --corner tt --at temp=27,-40 --out build/signoff/delayline-power

# THE LOGIC BENCH'S TYPICAL FIGURES, OUTSIDE CI
.PHONY: typical-figures
TYPICAL_RUN := signoff sim signoff/outside/lane.toml typical_figures --corner tt --out build/signoff/typical-figures
typical-figures: venv
	$(TYPICAL_RUN)
	$(PYTHON) -m benches.logic_bench.typical adopt build/signoff/typical-figures/spec/typical_figures/tt/figures \
		--command "$(TYPICAL_RUN) (make typical-figures, commit $$(git rev-parse --short HEAD))"

# EVERY CODE OF THE DELAY LINE HELD IN TURN, OUTSIDE CI
.PHONY: delayline-sweep
delayline-sweep: venv
	signoff sim signoff/outside/lane.toml delayline_sweep --corner tt,ss,ff --at temp=-40,125 --out build/signoff/delayline-sweep
	signoff sim signoff/outside/crossed.toml delayline_sweep --corner ff_high_rc --out build/signoff/delayline-sweep-crossed

# THE MODEL'S BRING-UP TRACE AND BATHTUB, OUTSIDE CI
.PHONY: training
TRACE_RUN := signoff sim signoff/outside/lane.toml training_trace --corner tt --out build/signoff/training-trace
BATHTUB_RUN := signoff sim signoff/outside/lane.toml bathtub --corner ss --out build/signoff/bathtub
training: venv
	$(TRACE_RUN)
	$(BATHTUB_RUN)
	$(PYTHON) -m benches.model_plots doc-trace build/signoff/training-trace/spec/training_trace/tt \
		--command "$(TRACE_RUN) (make training)"
	$(PYTHON) -m benches.model_plots doc-bathtub build/signoff/bathtub/spec/bathtub/ss \
		--command "$(BATHTUB_RUN) (make training)"

# JITTER TOLERANCE ON THE MODEL, OUTSIDE CI
.PHONY: jitter-tolerance
JITTER_RUN := signoff sim signoff/outside/lane.toml jitter_tolerance --corner ss --out build/signoff/jitter-tolerance
jitter-tolerance: venv
	$(JITTER_RUN)
	$(PYTHON) -m benches.model_plots doc-jitter build/signoff/jitter-tolerance/spec/jitter_tolerance/ss \
		--command "$(JITTER_RUN) (make jitter-tolerance)"

# PRE-LAYOUT TIMING ESTIMATE OF THE LOGIC, OUTSIDE CI
.PHONY: timing-estimate
timing-estimate: venv
	$(PYTHON) -m tools.timing_estimate --out build/timing-estimate
