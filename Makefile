# evencurrent: the build. `make` builds cells and views and runs the template check;
# `make test` runs the unit tests, the build and `signoff run`, then prints signoff/pending.
# Every target that runs Python depends on `setup`, which makes build/venv from PYTHON_EXE.

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
SIGNOFF ?= signoff
VENV := build/venv
PY := $(VENV)/bin/python
export PDK_ROOT
export PYTHONPATH := $(CURDIR)
export PYTHONDONTWRITEBYTECODE := 1

VIEW_DIRS := lef verilog spice

.PHONY: all setup cells views update-views check-template unit signoff pending test clean

all: cells views check-template

setup: $(VENV)/.ready

$(VENV)/.ready: requirements.txt
	@test -x "$(PYTHON_EXE)" || { echo "make setup: no Python at PYTHON_EXE=$(PYTHON_EXE)"; exit 2; }
	rm -rf $(VENV)
	"$(PYTHON_EXE)" -m venv $(VENV)
	$(PY) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	touch $@

cells: setup
	$(PY) -m evencurrent.build cells --out build/gds

views: setup
	$(PY) -m evencurrent.build views --out build/views

# copies the built views over the committed ones; commit the result
update-views: views
	for d in $(VIEW_DIRS); do rm -rf $$d; cp -r build/views/$$d $$d; done

check-template: cells views
	$(PY) -m evencurrent.check.template --lef build/views/lef/*.lef --gds build/gds/*.gds \
	  --spec doc/spec.md

unit: setup
	$(PY) -m pytest tests

signoff: all
	$(SIGNOFF) run signoff/evencurrent.toml

pending:
	@echo "--- signoff/pending: what is open"
	@cat signoff/pending

# the steps one after another, each timed (doc/ci.md records a run's times)
test: setup
	t0=$$(date +%s); $(MAKE) --no-print-directory unit; t1=$$(date +%s); \
	$(MAKE) --no-print-directory all; t2=$$(date +%s); \
	status=0; $(SIGNOFF) run signoff/evencurrent.toml || status=$$?; t3=$$(date +%s); \
	$(MAKE) --no-print-directory pending; \
	echo "make test: unit tests $$((t1 - t0)) s, build $$((t2 - t1)) s, signoff run $$((t3 - t2)) s"; \
	exit $$status

clean:
	rm -rf build
