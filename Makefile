PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/livbessel.toml
DESIGN := benches/design.toml

.PHONY: all check test design design-check signoff lock tgate-bench offset-bench fullstep-bench trimdac-bench trim-bench clean

all: seq design-check

include rtl/seq.mk

# FILTER DESIGN
design:
	$(PYTHON) filter/design.py

design-check:
	$(PYTHON) filter/design.py --check

# TESTS AND SIGN-OFF
test: seq
	$(PYTHON) -m pytest -q tests

signoff: seq
	$(SIGNOFF) run $(CONFIG)

lock:
	$(SIGNOFF) lock

check: design-check test signoff

# DESIGN BENCHES AND LONG RUNS
tgate-bench:
	$(SIGNOFF) sim $(DESIGN) tgate --corner ss_cold
	$(SIGNOFF) sim $(DESIGN) tgate --corner tt
	$(SIGNOFF) sim $(DESIGN) tgate --corner ff_hot

offset-bench: seq
	$(SIGNOFF) sim $(DESIGN) offset --corner tt

fullstep-bench: seq
	$(SIGNOFF) sim $(DESIGN) fullstep --corner ss_cold

trimdac-bench:
	$(SIGNOFF) sim $(DESIGN) trimdac

trim-bench: seq
	$(SIGNOFF) sim $(DESIGN) trim

clean:
	rm -rf build spec
