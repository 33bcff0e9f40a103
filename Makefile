# ----------------------------------------------------------------------------
# Makefile   build, main conversion and tests of the bridge modulator
# ----------------------------------------------------------------------------
SHELL  := bash
VENV   := .venv
PYTHON := $(CURDIR)/$(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CELLS    := bias ccia ota_miller ota_folded quantizer feedback_dac offset_dac phase_generator
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM   := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= typical
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists rtl venv layout pex records sim function crossed ramp_search model_long model_function solver_check run_length flow test clean

all: netlists rtl venv layout pex

# ----------------------------------------------------------------------------
# Netlists of the leaf cells
# ----------------------------------------------------------------------------
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $*\b' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

build/xschem/ccia.spice: xschem/chopper.sch xschem/chopper_output.sch
build/xschem/ota_miller.spice: xschem/chopper.sch

# ----------------------------------------------------------------------------
# Controller, compiled for d_cosim
# ----------------------------------------------------------------------------
rtl: build/rtl/controller.vvp

build/rtl/controller.vvp: rtl/controller.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# ----------------------------------------------------------------------------
# Layout of the CCIA
# ----------------------------------------------------------------------------
# Each script runs in its own Magic from the project root and writes its cell
# into build/layout. Magic does not fail on a script error, so each rule
# checks that its cell was written.
layout: build/layout/ccia.mag

build/layout/ccia_core.mag: layout/ccia_core.tcl
	@mkdir -p build/layout
	rm -f $@
	$(MAGIC) $< </dev/null
	@test -f $@ || { echo "$< wrote no $@"; exit 1; }

build/layout/ccia_array.mag: layout/ccia_array.tcl
	@mkdir -p build/layout
	rm -f $@
	$(MAGIC) $< </dev/null
	@test -f $@ || { echo "$< wrote no $@"; exit 1; }

build/layout/ccia.mag: layout/ccia.tcl build/layout/ccia_core.mag build/layout/ccia_array.mag
	rm -f $@
	$(MAGIC) $< </dev/null
	@test -f $@ || { echo "$< wrote no $@"; exit 1; }

# Magic's extraction, with the schematic's net names, and its parallel
# fingers merged into the devices that the benches simulate
pex: build/pex/ccia.spice

build/pex/ccia.spice: build/layout/ccia.mag build/xschem/ccia.spice build/xschem/bias.spice scripts/merge_parallel.py layout/extract.toml
	signoff extract layout/extract.toml ccia
	python3 scripts/merge_parallel.py build/extracted/ccia.spice ccia $@

# ----------------------------------------------------------------------------
# Python environment of the measurements
# ----------------------------------------------------------------------------
venv: $(VENV)/done

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# One bench at one corner while designing: make sim BENCH=ccia_noise CORNER=typical
sim: venv rtl $(patsubst xschem/%.sch,build/xschem/%.spice,$(filter $(CELLS:%=xschem/%.sch),$(wildcard xschem/*.sch)))
	signoff sim signoff/modulator.toml $(BENCH) --corner $(CORNER)

function: all
	signoff sim signoff/modulator.toml function --corner typical

# Area, net capacitance and picture of the drawn CCIA, into doc/
records: all
	$(or $(PYTHON_EXE),python3) scripts/layout_records.py

# Whole circuit at slow_cold from a supply ramp through the +9 mV search, outside CI
ramp_search: all
	signoff sim corners/ramp_search.toml ramp_search --corner slow_cold --out build/ramp_search

# Controller through the kit's OpenROAD flow, as the logic_flow bench runs it
flow: venv
	$(PYTHON) -m benches.logic_flow build/flow

# Long model records, outside CI: the CCIA's chopped-domain DC over 2^20
# clocks at fast_hot, a 201-point INL sweep and a 2^18-clock spectrum
model_long: all
	signoff sim corners/model_long.toml model_long_dc --corner fast_hot --out build/model_long/dc
	signoff sim corners/model_long.toml model_long_inl --corner typical --out build/model_long/inl
	signoff sim corners/model_long.toml model_long_spectrum --corner typical --out build/model_long/spectrum

# The model's +5 mV reading at typical, its parameters measured there, outside CI
model_function: all
	signoff sim corners/model_function.toml model_function --corner typical --out build/model_function

# Solver settings against trtol 1, outside CI (several CPU-hours): the
# offset bench's setting on the 30 samples, the adopted whole-circuit
# setting on the search and a 304-clock function window
solver_check: all
	for corner in typical slow_cold fast_hot; do \
	  signoff sim corners/solver_check.toml solver_offset --corner $$corner --out build/solver_check/offset_$$corner || exit 1; \
	  signoff sim corners/solver_check.toml solver_function --corner $$corner --out build/solver_check/function_$$corner || exit 1; \
	done
	signoff sim corners/solver_check.toml solver_search --corner typical --out build/solver_check/search_typical

# Function bench's readings at several settling times from two starts, at
# each corner, outside CI
run_length: all
	signoff sim corners/run_length.toml run_length --corner typical,slow_cold,fast_hot --out build/run_length

# Block benches at the crossed corners, outside CI; the table goes to build/crossed/crossed.rst
crossed: all
	$(PYTHON) scripts/crossed.py 3

test: all
	$(PYTHON) -m pytest -q tests
	@status=0; started=$$(date +%s); \
	for config in $(CONFIGS); do \
	  /usr/bin/time -f "$$config: %e s wall, %U s user, %S s system" -o build/time_$$(basename $$config .toml).txt \
	    signoff run $$config || status=1; \
	done; \
	echo "---- sign-off time"; cat build/time_*.txt; \
	$(PYTHON) -m measure.ci_cost $$(( $$(date +%s) - started )) build/signoff/modulator/spec/function/typical/command.log \
	  build/time_*.txt || status=1; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
