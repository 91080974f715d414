# build, test and sign-off of the SNM probe

VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := python3
CORNER ?= tt
BENCH ?= measure
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# klayout.db comes with the EDA tools' Python, which build/venv does not see
LAYOUT_PYTHON := $(or $(PYTHON_EXE),/opt/eda/bin/python3)

.PHONY: all setup rtl layout picture layout-check test bench measure butterfly comparator-mode cell-supply trimsweep-plot flow model-records signoff check clean

all: rtl

# Python packages in the project's own environment
setup: $(VENV)/bin/python

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	PIP_DISABLE_PIP_VERSION_CHECK=1 PIP_NO_CACHE_DIR=1 $(VENV)/bin/python -m pip install --quiet numpy pytest matplotlib

# logic model of probe_ctrl for ngspice's d_cosim
rtl: build/rtl/probe_ctrl.vvp

build/rtl/probe_ctrl.vvp: rtl/*.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/*.sv

# the drawn core, one GDS a cell in build/gds
layout:
	$(LAYOUT_PYTHON) layout/draw_core.py

# the committed picture of the drawn core
picture:
	$(LAYOUT_PYTHON) layout/draw_core.py --picture doc/core.png

# the six leaves of the comparator, a MIM pair and eight abutted col_tg tiles, in DRC and LVS of a scratch configuration
layout-check: layout
	$(LAYOUT_PYTHON) layout/fixtures.py
	signoff run -j 2 build/fixtures/fixtures.toml --only drc,lvs,pex

test: rtl
	$(PYTHON) -m pytest -q tests

# one bench at one corner while designing
bench: rtl
	signoff sim signoff/snm_probe.toml $(BENCH) --corner $(CORNER)

# the main job: trim, write, read SNM with the comparator, cal subtraction, at typical
measure: rtl
	signoff sim signoff/snm_probe.toml measure --corner tt

CORNERS := tt ss_cold ff_hot sf_cold fs_hot
empty :=
comma := ,
CORNER_LIST := $(subst $(empty) $(empty),$(comma),$(CORNERS))

# the structure's butterfly curves against the bare cell's at every corner, outside CI
butterfly: rtl layout
	for corner in $(CORNERS); do \
	  signoff sim signoff/snm_probe.toml snm --corner $$corner --out build/butterfly/$$corner || exit 1; done
	$(PYTHON) plots/butterfly.py build/butterfly doc/butterfly.png

# hold, read and write SNM through the comparator at every corner, outside CI
comparator-mode: rtl layout
	for corner in $(CORNERS); do \
	  signoff sim signoff/snm_probe.toml comparator_mode --corner $$corner --out build/comparator_mode/$$corner; done

# drop and snm at ff_hot with the cell supply lowered to 1.62 V under a 1.98 V vdd, outside CI
CELL_SUPPLY := build/cell_supply
cell-supply: rtl layout
	SNM_VDD_CELL=1.62 signoff sim signoff/snm_probe.toml drop --corner ff_hot --at vdd=1.98 --out $(CELL_SUPPLY)/drop
	SNM_VDD_CELL=1.62 signoff sim signoff/snm_probe.toml snm --corner ff_hot --at vdd=1.98 --out $(CELL_SUPPLY)/snm

# the trim sweep at every corner, from the trimsweep runs that `make signoff` leaves in build/signoff
trimsweep-plot:
	$(PYTHON) plots/trimsweep.py build/signoff/sense_amp/spec/trimsweep doc/trimsweep.png

# probe_ctrl through the stock OpenROAD flow on sky130hd, work folder build/flow
flow:
	$(PYTHON) benches/flow.py

# the error model's records, too long for CI: the model bench at every corner, the trim search
# over 8 seeds at every corner, then the table and plot in doc/
RECORDS := build/runs/model_records
model-records: rtl layout
	signoff sim -j 2 signoff/snm_probe.toml model --corner $(CORNER_LIST) --out $(RECORDS)/model
	signoff sim -j 2 signoff/snm_probe.toml trim --corner $(CORNER_LIST) --samples 8 --at temp=27 --at vdd=1.8 --out $(RECORDS)/trim
	$(VENV)/bin/python doc/model_records.py $(RECORDS) doc

# col_tg's whole-macro drop runs go first, so that snm_probe then has eight whole-macro runs at
# once and no other beside them; sense_amp's comparator runs, small in memory, share the cores
# from the start. Each configuration is shown whole when it ends.
JOBS_col_tg := 5
JOBS_sense_amp := 3
JOBS_snm_probe := 8
ifneq ($(sort $(SIGNOFF_CONFIGS)),signoff/col_tg.toml signoff/sense_amp.toml signoff/snm_probe.toml)
$(error the signoff target runs col_tg, sense_amp and snm_probe; found $(SIGNOFF_CONFIGS))
endif
signoff: rtl layout
	@$(MAKE) --no-print-directory -j 2 --output-sync=target signoff-sense_amp signoff-col_tg-snm_probe

# snm_probe starts once col_tg has ended, whatever its verdict, and the pair fails if either does
signoff-col_tg-snm_probe:
	@status=0; $(MAKE) --no-print-directory signoff-col_tg || status=1; \
	  $(MAKE) --no-print-directory signoff-snm_probe || status=1; exit $$status

signoff-%:
	@echo "== signoff run signoff/$*.toml"
	@signoff run -j $(or $(JOBS_$*),1) signoff/$*.toml

# the test command: tests, then every sign-off configuration
check: test signoff
	@echo "== open items (signoff/pending)"; cat signoff/pending

clean:
	rm -rf build
