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
signoff:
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

clean:
	rm -rf build
