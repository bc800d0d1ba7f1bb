# Glasp: `make flow` sets up and runs both kits; `make test` runs the tests.
VENV   ?= .venv
PY     := $(VENV)/bin/python
GLASP  := $(PY) -m glasp.cli
KITS   := sky130 sg13g2
# The blocks (glasp/cells/<block>.py with spec/<block>.yaml); flow and check take them all; the
# fault campaigns take the blocks with devices (a behavioural block's planted faults are copies
# its tests make).
BLOCKS := cp_core cp_amp cp divider loop_beh
BEHAVIOURAL := divider loop_beh
FAULTED := $(filter-out $(BEHAVIOURAL),$(BLOCKS))
PYTHON ?= python3
# Cores this make may use (nproc honours taskset); JOBS sets the flow's worker count (default:
# those cores, at most 8).
NPROC  := $(shell nproc)
JOBS   ?=

.PHONY: setup tools flow $(addprefix flow-,$(KITS)) check faults test clean

setup: $(VENV)/.stamp tools

# The venv's own pip (Python 3.11 ships pip 23, which installs this editable package); it is
# not upgraded first, which took 4 s of each CI run (measured 2026-12-17).
$(VENV)/.stamp: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

# A missing tool stops here: it is never a pass.
tools:
	@for t in ngspice klayout magic netgen; do \
	  command -v $$t >/dev/null || { echo "missing tool: $$t" >&2; exit 1; }; done
	@test -d "$${PDK_ROOT:-/opt/pdk}/sky130A" || { echo "missing sky130A under PDK_ROOT" >&2; exit 1; }
	@test -d "$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" || { echo "missing ihp-sg13g2 under PDK_ROOT" >&2; exit 1; }

# Every block on every kit runs (a failed one does not stop the others), then every block's
# fault campaign (the faults of the requirement are read from them); then the spec table and
# the ONE unmet list; the target fails when a flow or a campaign did.
flow: setup
	rc=0; $(MAKE) -k $(addprefix flow-,$(KITS)) || rc=$$?; \
	$(MAKE) faults || rc=$$?; \
	$(GLASP) check --runs runs; exit $$rc

$(addprefix flow-,$(KITS)): flow-%: setup
	rc=0; for b in $(BLOCKS); do \
	  $(GLASP) flow --kit $* --block $$b $(if $(JOBS),-j $(JOBS)) || rc=1; done; exit $$rc

check: setup
	$(GLASP) check --runs runs

faults: setup
	rc=0; for k in $(KITS); do for b in $(FAULTED); do \
	  $(GLASP) faults --kit $$k --block $$b || rc=1; done; done; exit $$rc

# The tests run the flows (one a kit and block, shared by the tests), the fault campaigns and
# the just-past cases on every core (pytest-xdist; a kit and block's flow and its tests stay on
# one worker); then every block's campaign, the spec table and the ONE unmet list print,
# whatever the tests said (a block or kit without its campaign fails the target).
test: setup
	rc=0; rm -f runs/test/junit.xml; \
	$(PY) -m pytest -q -p no:cacheprovider -n $(NPROC) --dist loadgroup \
	  --junitxml=runs/test/junit.xml tests || rc=$$?; \
	for k in $(KITS); do for b in $(FAULTED); do \
	  cat runs/test/faults/$$k/$$b/campaign.txt || rc=1; done; done; \
	$(GLASP) check --runs runs/test; exit $$rc

clean:
	rm -rf runs
