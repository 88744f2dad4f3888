# ============================================================================
# Makefile   Benches, tests and sign-off of clkgen
# ============================================================================
SIGNOFF  ?= signoff
CONFIG   := signoff/clkgen.toml
PYTHON   ?= python3
CORNER   ?= tt

.PHONY: all setup test signoff loop-tt loop-corners pump-pulse loop-behavioural loop-full mash bench plots curves layout extracted layout-plot flow flow-plot results clean

all: test signoff

# ----------------------------------------------------------------------------
# Python packages that the benches, the model and the tests import
# ----------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ----------------------------------------------------------------------------
# Tests of the measurement code and the model
# ----------------------------------------------------------------------------
test: setup
	$(PYTHON) -m pytest -q tests

# ----------------------------------------------------------------------------
# Sign-off, whole
# ----------------------------------------------------------------------------
signoff: extracted
	status=0; \
	$(SIGNOFF) run signoff/div23_cml.toml || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	exit $$status

# ----------------------------------------------------------------------------
# One bench at one corner (make bench BENCH=pump CORNER=slow)
# ----------------------------------------------------------------------------
bench: extracted
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Follow a command bench's log while it runs, then print its rows and figures.
# signoff empties the run folder as it starts, so the old folder is removed
# first, or tail would print the last run's log.
follow = echo "$(SIGNOFF) sim $(CONFIG) $(1) --corner $(2) --out $(3)"; \
	rm -rf $(3); \
	$(SIGNOFF) sim $(CONFIG) $(1) --corner $(2) --out $(3) > $(3).txt 2>&1 & sim=$$!; \
	tail -n +1 -F --pid=$$sim $(3)/spec/$(1)/$(2)/command.log 2>/dev/null; \
	status=0; wait $$sim || status=$$?; \
	cat $(3).txt; exit $$status

loop-tt: setup extracted
	@$(call follow,loop,tt,build/loop-tt)

mash: extracted
	$(SIGNOFF) sim $(CONFIG) mash

# ----------------------------------------------------------------------------
# Tuning-curve tables of the three corners, from the model bench
# ----------------------------------------------------------------------------
curves: setup
	$(PYTHON) benches/model.py --tables

# ----------------------------------------------------------------------------
# Loops outside CI
# ----------------------------------------------------------------------------
loop-behavioural: setup
	$(PYTHON) benches/loop_behavioural.py

loop-corners: setup extracted
	$(SIGNOFF) sim $(CONFIG) loop_both --corner tt,slow,fast --out build/loop-corners

pump-pulse: setup extracted
	$(SIGNOFF) sim $(CONFIG) pulse_corners --corner slow,fast --out build/pump-pulse

loop-full: setup extracted
	$(SIGNOFF) sim $(CONFIG) loop_full --corner tt

# HK-MASH against the MASH 1-1-1 variants through the loop fitted at tt
.PHONY: mash-compare
mash-compare: setup extracted
	$(SIGNOFF) sim $(CONFIG) mash_compare --corner tt -j 1 --out build/mash-compare
	$(PYTHON) benches/mash_compare.py --plot build/mash-compare/spec/mash_compare/tt/compare.csv doc/mash_compare.png

# ----------------------------------------------------------------------------
# Shortest bench of each block at the crossings, two runs at once, outside CI
# ----------------------------------------------------------------------------
.PHONY: crossings crossings-loop

crossings: setup extracted
	$(PYTHON) benches/crossings.py

# the model bench alone, pump sweep included, at the four crossings
crossings-loop: setup extracted
	$(PYTHON) benches/crossings.py --only model_crossing --out build/crossings-loop

# ----------------------------------------------------------------------------
# Drawn CML divider cell and its picture
# ----------------------------------------------------------------------------
PYTHON_EXE ?= $(PYTHON)

layout:
	$(PYTHON_EXE) layout/div23_cml.py build/layout/div23_cml.gds

# Magic's netlist loses the schematic's selft=0 and writes every MOS finger
# as a device, which costs 2.4 times the CPU; both are put back.
extracted: layout
	$(SIGNOFF) extract signoff/div23_cml.toml div23_cml -D netlist= --out build/layout/extract
	$(PYTHON) layout/extracted.py build/extracted/div23_cml.spice build/layout/div23_cml.spice

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/div23_cml.gds doc/layout_div23_cml.png

# ----------------------------------------------------------------------------
# Stock OpenROAD flow of the logic and its layout picture
# ----------------------------------------------------------------------------
flow:
	$(PYTHON) flow/run.py

flow-plot:
	$(PYTHON_EXE) layout/plot.py build/flow/results/ihp-sg13g2/clkgen/base/6_final.gds doc/layout_logic.png 480 480

# ----------------------------------------------------------------------------
# Results tables of a whole run (make results COMMIT=d8e8de4 RUN="...")
# ----------------------------------------------------------------------------
results:
	$(PYTHON) benches/results_table.py --commit "$(COMMIT)" --run "$(RUN)" \
	    --values clkgen=build/signoff/clkgen/spec/values.csv \
	    --values div23_cml=build/signoff/div23_cml/spec/values.csv

clean:
	rm -rf build
