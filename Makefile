# QUOSIX: simulate the receiver, run the tests and the sign-off
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all receive test pytest signoff cputime clean

all: receive

receive:
	signoff sim signoff/quosix.toml receive --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole. SIGNOFF OPEN passes here only because each open item
# stands in signoff/pending with its reason, which is printed below.
signoff: | build
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1; \
	  cat build/signoff-$$(basename $$config .toml).log; \
	  verdict=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
	  case "$$verdict" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) echo "make: $$config ended: $$verdict"; status=1 ;; \
	  esac; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

build/signoff-%.log: | build
build:
	mkdir -p build

# CPU seconds of one whole-receiver transient pair (the receive bench) at tt, and at
# ss_cold with fLO = 1.5 GHz
cputime:
	$(PYTHON) -m quosix.cputime

clean:
	rm -rf build
