# ============================================================================
# Makefile   Benches, tests and sign-off of clkgen
# ============================================================================
SIGNOFF  ?= signoff
CONFIG   := signoff/clkgen.toml
PYTHON   ?= python3
CORNER   ?= tt

.PHONY: all test signoff loop-tt loop-behavioural loop-full mash bench plots clean

all: test signoff

# ----------------------------------------------------------------------------
# Tests of the measurement code and the model
# ----------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

# ----------------------------------------------------------------------------
# Sign-off, whole
# ----------------------------------------------------------------------------
signoff:
	$(SIGNOFF) run $(CONFIG)

# ----------------------------------------------------------------------------
# One bench at one corner (make bench BENCH=pump CORNER=slow)
# ----------------------------------------------------------------------------
bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

loop-tt:
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

mash:
	$(SIGNOFF) sim $(CONFIG) mash

clean:
	rm -rf build
