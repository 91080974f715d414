# build, test and sign-off of the SNM probe

VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := python3
CORNER ?= tt
BENCH ?= measure
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup rtl test bench measure signoff check clean

all: rtl

# Python packages in the project's own environment
setup: $(VENV)/bin/python

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	PIP_DISABLE_PIP_VERSION_CHECK=1 PIP_NO_CACHE_DIR=1 $(VENV)/bin/python -m pip install --quiet numpy pytest

# logic model of probe_ctrl for ngspice's d_cosim
rtl: build/rtl/probe_ctrl.vvp

build/rtl/probe_ctrl.vvp: rtl/*.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/*.sv

test: rtl
	$(PYTHON) -m pytest -q tests

# one bench at one corner while designing
bench: rtl
	signoff sim signoff/snm_probe.toml $(BENCH) --corner $(CORNER)

# the main job: trim, write, read SNM with the comparator, cal subtraction, at typical
measure: rtl
	signoff sim signoff/snm_probe.toml measure --corner tt

# six runs at once: a whole-macro run holds about 1.6 GB, and 24 GB must hold them
signoff: rtl
	@for config in $(SIGNOFF_CONFIGS); do echo "== signoff run $$config"; signoff run -j 6 $$config || exit 1; done

# the test command: tests, then every sign-off configuration
check: test signoff
	@echo "== open items (signoff/pending)"; cat signoff/pending

clean:
	rm -rf build
