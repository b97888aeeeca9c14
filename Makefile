PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: lane test pytest signoff tables pending eye-doc

VENV := $(CURDIR)/.venv

$(VENV)/bin/activate: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

lane: $(VENV)/bin/activate
	PATH=$(VENV)/bin:$$PATH signoff sim signoff/lane.toml lane --corner tt

test:
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; grep -v '^\s*\(#\|$$\)' signoff/pending || true

tables:
	$(PYTHON) benches/tables/build.py

eye-doc:
	signoff sim signoff/lane.toml eye --corner tt --at temp=27
	$(PYTHON) -m benches.eye --doc build/signoff/lane.sim.eye/spec/eye/tt_temp_27.0
