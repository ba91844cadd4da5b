# tinsel-front

PYTHON ?= python3
JOBS ?= 2
CONFIG = signoff/tinsel_front.toml

.PHONY: all check test tables sizes curves window residue sim typical clean

all: check

# the project's test command: measurement tests, then every configuration in signoff/
check: test
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		signoff run $$config || exit 1; \
	done

# measurement tests
test:
	$(PYTHON) -m pytest tests -q

# gm/ID tables of sg13_lv_nmos and sg13_lv_pmos
tables:
	$(PYTHON) -m tinsel.gmid tables

# operating point behind each drawn size, from the tables
sizes:
	$(PYTHON) -m tinsel.gmid sizes

# gm'' of M1, M1a and their sum against gate voltage
curves:
	$(PYTHON) -m tinsel.curves

# IMD3 against auxiliary gate drive at fixed main bias
window:
	$(PYTHON) -m tinsel.window --jobs $(JOBS)

# DC gm'' residue of main plus auxiliary on the real bias, 20 mismatch samples a corner
residue:
	signoff sim $(CONFIG) residue --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 20 --out build/residue

# every bench at every corner, judged against the specification
sim:
	signoff run $(CONFIG)

# every bench at the typical corner, with its table
typical:
	signoff sim $(CONFIG) ac twotone dsgain noise supply wakeup power sleep stability kick --corner tt --out build/typical
	cat build/typical/spec/table.md

clean:
	rm -rf build spec
