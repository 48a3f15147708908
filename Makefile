# QUOSIX: simulate the receiver, run the tests and the sign-off
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test pytest signoff cputime datasheet modelcheck montecarlo stripes logen-corners clean

# the receiver at tt, nominal devices
all: extract
	@echo "receive bench at tt, fLO = 1 GHz, nominal devices: the extracted core with the other blocks as schematic"
	signoff sim signoff/quosix.toml receive --corner tt --samples 0

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole, all at once: the LO generator's configuration holds long
# block runs that would otherwise follow the receiver's. SIGNOFF OPEN passes here because
# each open item stands in signoff/pending with its reason, and the list is printed after
# the runs.
signoff: extract
	@mkdir -p build; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  signoff run $$config > $$log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid; done; \
	for config in $(CONFIGS); do \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  echo "== $$config"; cat $$log; \
	  verdict=$$(tail -n 1 $$log); \
	  case "$$verdict" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) echo "make: $$config ended: $$verdict"; status=1 ;; \
	  esac; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# CPU seconds per whole-receiver transient, at tt and at ss_cold with fLO = 1.5 GHz; with
# BEFORE=DIR (an earlier commit's worktree) both trees run at once and their ratio is printed
cputime: extract
	$(PYTHON) -m quosix.cputime $(BEFORE)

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

build/extracted/quosix_core.sim.spice: build/extracted/quosix_core.spice quosix/extracted.py quosix/netlist.py circuits/quosix_core.sp circuits/quosix_lna.sp circuits/quosix_mixer.sp
	$(PYTHON) -m quosix.extracted $< $@

# every block's shortest bench at the crossed corners, outside CI
.PHONY: corners
corners:
	signoff run benches/crossed.toml

# The model against the transistors at ss_cold and 1.5 GHz: the receiver as it is, with the
# lo2p pulse made 5 ps longer, and started 5 ps later with the same end. The model takes the
# switch instants read in each run. Three runs of two whole-receiver transients each (gear)
# go in parallel. Outside CI; see doc/model.rst.
MODELCHECK := none:moved_off=0 off:moved_off=5e-12 on:moved_on=5e-12
modelcheck: extract
	mkdir -p build/modelcheck
	@status=0; pids=""; \
	for case in $(MODELCHECK); do \
	  name=$${case%%:*}; at=$${case#*:}; \
	  signoff sim signoff/quosix.toml edges --corner ss_cold --at flo=1.5e9 --at $$at \
	    --out build/modelcheck/$$name > build/modelcheck/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for case in $(MODELCHECK); do name=$${case%%:*}; echo "== $$name"; cat build/modelcheck/$$name.log; done; \
	[ $$status = 0 ] || exit 1; \
	echo "== the moved edges' own residues"; $(PYTHON) -m quosix.edgecheck compare build/modelcheck

# The model's population against the receiver's own Monte Carlo: the receive bench on 20
# fixed-seed samples at tt with fLO = 1 GHz and at ss_cold with fLO = 1.5 GHz, and the model
# bench at both corners, all at once on 8 cores (about two hours). Outside CI; see doc/model.rst.
MONTECARLO := tt:1e9 ss_cold:1.5e9
montecarlo: extract
	mkdir -p build/montecarlo
	@status=0; pids=""; \
	for point in $(MONTECARLO); do \
	  corner=$${point%%:*}; flo=$${point#*:}; \
	  signoff sim signoff/quosix.toml receive --corner $$corner --at flo=$$flo --samples 20 -j 3 \
	    --out build/montecarlo/receive_$$corner > build/montecarlo/receive_$$corner.log 2>&1 & pids="$$pids $$!"; \
	  signoff sim signoff/quosix.toml model --corner $$corner \
	    --out build/montecarlo/model_$$corner > build/montecarlo/model_$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	[ $$status = 0 ] || { tail -n 3 build/montecarlo/*.log; exit 1; }
	$(PYTHON) -m quosix.montecarlo build/montecarlo

# The model bench with each LO driver device written as one instance of the same size and
# length, in a copy of the tree, at the four corners: the other side of the stripe-group rule.
# Outside CI; see doc/model.rst.
stripes: extract
	rm -rf build/stripes && mkdir -p build/stripes/tree
	git ls-files -z | xargs -0 cp --parents -t build/stripes/tree
	mkdir -p build/stripes/tree/build && cp -r build/layout build/extracted build/stripes/tree/build/
	$(PYTHON) -m quosix.stripes circuits/quosix_lodrv.sp build/stripes/tree/circuits/quosix_lodrv.sp
	cd build/stripes/tree && signoff sim signoff/quosix.toml model --corner tt,ss_cold,ss_hot,ff_cold -j 4 \
	  --out ../model | tee ../model.log

# The receiver with its LO generator at the corners that CI leaves out (row function_g runs
# at tt there): the receive_g bench at fLO = 1 GHz at ss_cold, ss_hot and ff_cold, and at the
# top of the band (fLO = 1.5 GHz, clock 4.5 GHz) at ss_cold and ss_hot. Outside CI; the
# figures are recorded in doc/logen.rst, failures too.
logen-corners: extract
	rm -rf build/logen-corners && mkdir -p build/logen-corners
	@status=0; pids=""; \
	for point in ss_cold:1e9 ss_hot:1e9 ff_cold:1e9 ss_cold:1.5e9 ss_hot:1.5e9; do \
	  corner=$${point%%:*}; flo=$${point#*:}; name=$${corner}_$$flo; \
	  signoff sim signoff/logen.toml receive_g --corner $$corner --at flo=$$flo \
	    --out build/logen-corners/$$name > build/logen-corners/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for log in build/logen-corners/*.log; do echo "== $$log"; grep -E "receive_g|row|error" $$log; done; \
	exit $$status

# The datasheet's plots and row tables in doc/, from the runs that make test left in build/signoff
# and those of make stripes
datasheet: doc/layout.png
	$(PYTHON) -m quosix.datasheet build/signoff build/stripes/model/spec doc

clean:
	rm -rf build
