# Glasp: `make flow` sets up and runs both kits; `make test` runs the tests.
VENV   ?= .venv
PY     := $(VENV)/bin/python
GLASP  := $(PY) -m glasp.cli
KITS   := sky130 sg13g2
BLOCK  ?= cp_core
PYTHON ?= python3
# Cores this make may use (nproc honours taskset); JOBS sets the flow's worker count (default:
# those cores, at most 8).
NPROC  := $(shell nproc)
JOBS   ?=

.PHONY: setup tools flow $(addprefix flow-,$(KITS)) check faults test clean

setup: $(VENV)/.stamp tools

$(VENV)/.stamp: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

# A missing tool stops here: it is never a pass.
tools:
	@for t in ngspice klayout magic netgen; do \
	  command -v $$t >/dev/null || { echo "missing tool: $$t" >&2; exit 1; }; done
	@test -d "$${PDK_ROOT:-/opt/pdk}/sky130A" || { echo "missing sky130A under PDK_ROOT" >&2; exit 1; }
	@test -d "$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" || { echo "missing ihp-sg13g2 under PDK_ROOT" >&2; exit 1; }

flow: setup
	$(MAKE) $(addprefix flow-,$(KITS))
	$(GLASP) check --runs runs

$(addprefix flow-,$(KITS)): flow-%: setup
	$(GLASP) flow --kit $* --block $(BLOCK) $(if $(JOBS),-j $(JOBS))

check: setup
	$(GLASP) check --runs runs

faults: setup
	for k in $(KITS); do $(GLASP) faults --kit $$k || exit 1; done

# The tests run both flows (one a kit, shared by the tests), the fault campaign and the
# just-past cases on every core (pytest-xdist; a kit's flow and its tests stay on one worker);
# then the spec table and the ONE unmet list print, whatever the tests said.
test: setup
	rc=0; $(PY) -m pytest -q -p no:cacheprovider -n $(NPROC) --dist loadgroup tests || rc=$$?; \
	cat runs/test/faults/*/campaign.txt || rc=1; \
	$(GLASP) check --runs runs/test; exit $$rc

clean:
	rm -rf runs
