# tinsel-front

PYTHON ?= python3
CONFIG = signoff/tinsel_front.toml

.PHONY: all check test tables curves window sim typical clean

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

# gm'' of M1, M1a and their sum against gate voltage
curves:
	$(PYTHON) -m tinsel.curves

# IMD3 against auxiliary gate drive at fixed main bias
window:
	$(PYTHON) -m tinsel.window

# every bench at every corner, judged against the specification
sim:
	signoff run $(CONFIG)

# every bench at the typical corner, with its table
typical:
	for bench in ac twotone dsgain noise supply wakeup power sleep stability kick; do \
		signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

clean:
	rm -rf build spec
