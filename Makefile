PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/livbessel.toml
DESIGN := benches/design.toml

.PHONY: all check test design design-check signoff lock tgate-bench clkgen-bench offset-bench fullstep-bench trimdac-bench trim-bench ota-offset-bench trimgain-bench trim-offset-case crossings clean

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

signoff: seq layout
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/sec_hq.toml

lock:
	$(SIGNOFF) lock

check: design-check test signoff

# DESIGN BENCHES AND LONG RUNS
tgate-bench:
	$(SIGNOFF) sim $(DESIGN) tgate --corner ss_cold
	$(SIGNOFF) sim $(DESIGN) tgate --corner tt
	$(SIGNOFF) sim $(DESIGN) tgate --corner ff_hot

clkgen-bench:
	$(SIGNOFF) sim $(DESIGN) clkgen --corner ss_cold,tt,ff_hot

CROSSINGS := ss_cold,ff_hot_lowv,ss_passives_low,ff_passives_high

crossings: seq
	$(SIGNOFF) sim benches/crossings.toml startup ota_open tgate clkgen trimdac_cell pm wake --corner $(CROSSINGS) --out build/signoff/crossings

trimgain-bench:
	$(SIGNOFF) sim $(DESIGN) trimgain --corner ss_cold,tt,ff_hot --samples 0 --at temp=27 --at vdd=1.62,1.8,1.98 --out build/signoff/trimgain_corners
	$(SIGNOFF) sim $(DESIGN) trimgain --corner tt --samples 0 --at temp=-20,27,85 --out build/signoff/trimgain_temperature
	$(SIGNOFF) sim $(DESIGN) trimgain --corner tt --samples 30 --at temp=27 --out build/signoff/trimgain_draws
	$(PYTHON) benches/trimgain_post.py --share build/signoff/trimgain_draws

ota-offset-bench:
	$(SIGNOFF) sim $(DESIGN) otaoff --corner tt --at temp=-20,27,85

offset-bench: seq
	$(SIGNOFF) sim $(DESIGN) offset --corner tt

fullstep-bench: seq
	$(SIGNOFF) sim $(DESIGN) fullstep --corner ss_cold

trimdac-bench:
	$(SIGNOFF) sim $(CONFIG) trimdac

trim-offset-case: seq layout
	$(SIGNOFF) sim $(DESIGN) trim15 --corner tt,ss_cold,ff_hot

trim-bench: seq layout
	$(SIGNOFF) sim $(CONFIG) trim

clean:
	rm -rf build spec

# LAYOUT
.PHONY: layout layout-png ratios

layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/sec_hq.tcl
	test -s build/layout/sec_hq.gds

layout-png: layout
	klayout -zz -r layout/plot.py

ratios: layout
	$(SIGNOFF) extract $(CONFIG) sec_hq
	$(PYTHON) benches/ratios.py $(CONFIG)

# DATASHEET PLOTS
.PHONY: plots

plots:
	$(PYTHON) doc/plots.py build/signoff/livbessel/spec --label "$(LABEL)"
