# QUOSIX: simulate the receiver, run the tests and the sign-off
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test pytest signoff cputime clean

# the receiver at tt, nominal devices
all:
	signoff sim signoff/quosix.toml receive --corner tt --samples 0

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole. SIGNOFF OPEN passes here because each open item stands
# in signoff/pending with its reason, and the list is printed after the runs.
signoff: extract
	@mkdir -p build; status=0; \
	for config in $(CONFIGS); do \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  signoff run $$config 2>&1 | tee $$log; \
	  verdict=$$(tail -n 1 $$log); \
	  case "$$verdict" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) echo "make: $$config ended: $$verdict"; status=1 ;; \
	  esac; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# CPU seconds per whole-receiver transient, at tt and at ss_cold with fLO = 1.5 GHz
cputime:
	$(PYTHON) -m quosix.cputime

# the core's layout, from the kit's PCells
.PHONY: layout extract
layout: build/layout/quosix_core.gds

build/layout/quosix_core.gds: layout/core.py
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

# the layout picture in doc/, and the route resistance of every mixer path, from the same script
doc/layout.png: build/layout/quosix_core.gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py -rd picture=$@

.PHONY: routes
routes:
	mkdir -p build/layout
	ROUTE_REPORT=1 KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

# The receiver's benches simulate the core as extracted, with each transistor's stripes
# merged again: Magic writes every stripe as a device, which slows the transients several times.
extract: build/extracted/quosix_core.sim.spice

build/extracted/quosix_core.spice: build/layout/quosix_core.gds circuits/quosix_core.sp circuits/quosix_lna.sp circuits/quosix_mixer.sp
	signoff extract signoff/core.toml quosix_core

build/extracted/quosix_core.sim.spice: build/extracted/quosix_core.spice quosix/extracted.py
	$(PYTHON) -m quosix.extracted $< $@

# every block's shortest bench at the crossed corners, outside CI
.PHONY: corners
corners:
	signoff run benches/crossed.toml

clean:
	rm -rf build
