# tinsel-front

PYTHON ?= python3
JOBS ?= 2
CONFIG = signoff/tinsel_front.toml
# gdstk and matplotlib for the layout; the project's venv when there is one
LAYOUT_PYTHON ?= $(or $(wildcard build/venv/bin/python),$(PYTHON))

.PHONY: all check test tables sizes curves window cancellation op crossings fingers levers fringe residue sim typical macro-compare layout lef extract layout-png macro-png klayout-lvs datasheet-curves model-sweeps fault-model clean

all: check

# the project's test command: measurement tests, every drawn leaf and the macro built,
# extracted and compared by the kit's KLayout LVS deck, the macro's LEF, then every configuration
# in signoff/, each run whole even when one before it fails, and last the wakeup runs' logs, none
# of which may start from a transient operating point
check: test extract lef
	status=0; $(MAKE) --no-print-directory -k klayout-lvs || status=1; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		signoff run $$config || status=1; \
	done; \
	$(PYTHON) -m tinsel.oplog build/signoff --config tinsel_front --config lna_enable --config lna_macro --bench wakeup || status=1; \
	exit $$status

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
	$(PYTHON) -m records.curves --jobs $(JOBS)

# IIP3 against auxiliary gate drive at fixed main bias, five corners, replica's VBA marked
window:
	$(PYTHON) -m records.window --jobs $(JOBS)

# window depth of test copies with one path removed at the hot corners, and design attempts at
# every corner, on the schematic blocks
cancellation:
	$(PYTHON) -m records.cancellation --jobs $(JOBS)

# ac, noise, twotone and loop_aux with the drawn leaves extracted, over the whole grid of conditions of use
crossings: extract
	$(PYTHON) -m records.crossings --jobs $(JOBS)

# the same benches on the merged and the finger-by-finger extracted core, with run times
fingers: extract
	$(PYTHON) -m records.fingers --jobs $(JOBS)

# noise figure, IIP3 gain, current and wake-up of the chosen design and its levers of the core and the
# load, each on an extracted copy
levers: extract
	$(PYTHON) -m records.levers --jobs $(JOBS)

# gain, S11, noise figure and supply curves, wake-up and the largest input within the devices' rating
datasheet-curves: extract
	$(PYTHON) -m records.datasheet --jobs $(JOBS)

# gate-drain capacitance of one M1a unit as one device of eight fingers and as eight fingers
fringe:
	mkdir -p build/fringe
	printf 'set num_threads=1\nset ng_nomodcheck\nosdi %s/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi\n' "$(PDK_ROOT)" > build/fringe/.spiceinit
	sed 's#^.lib cornerMOSlv.lib#.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib#' benches/fringe.sp > build/fringe/fringe.sp
	cd build/fringe && ngspice -b fringe.sp > fringe.log 2>&1 || { cat fringe.log; exit 1; }
	grep -E '^(cgd|cdb)_' build/fringe/fringe.log

# bias nodes and saturation margins from settled transients, five corners and ss_cold under tones
op:
	$(PYTHON) -m records.op --jobs $(JOBS)

# DC gm'' residue of main plus auxiliary on the real bias, 20 mismatch samples a corner
residue: extract
	signoff sim $(CONFIG) residue --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 20 --out build/residue

# model against transistors: tone power from -40 to -10 dBm and auxiliary gate bias, at tt, ss_cold and ff_cold
model-sweeps: extract
	$(PYTHON) model/sweeps.py run --jobs $(JOBS)

# model bench and IIP3 gain over the grounded auxiliary at tt, on the tree and on a copy with the planted
# auxiliary bias fault, which moves both; each run must print both figures, since the patched run
# exits 1 on its missed row
FAULT = tests/faults/aux_tap_whole_finger.patch
fault-model: extract
	rm -rf build/fault_model && mkdir -p build/fault_model/tree/build
	cp -r circuits benches model tinsel signoff layout doc Makefile build/fault_model/tree/
	cp -r build/gds build/extracted build/fault_model/tree/build/
	cd build/fault_model/tree && patch -p1 --quiet < ../../../$(FAULT)
	$(MAKE) --no-print-directory -C build/fault_model/tree extract-lna_bias_aux
	signoff sim $(CONFIG) model dsgain --corner tt --samples 0 -j $(JOBS) --out build/fault_model/clean > build/fault_model/clean.log 2>&1; \
		grep '^model tt:' build/fault_model/clean.log && grep '^dsgain tt:' build/fault_model/clean.log
	cd build/fault_model/tree && signoff sim $(CONFIG) model dsgain --corner tt --samples 0 -j $(JOBS) --out ../patched > ../patched.log 2>&1; \
		grep '^model tt:' ../patched.log && grep '^dsgain tt:' ../patched.log

# IIP3 and IIP3 gain over the grounded auxiliary at tt on the flat macro and on the leaves
macro-compare: extract lef
	signoff sim signoff/lna_macro.toml twotone dsgain_flat --corner tt -j $(JOBS) --out build/macro_compare/flat
	signoff sim $(CONFIG) twotone dsgain --corner tt -j $(JOBS) --out build/macro_compare/leaves

# every bench at every corner, judged against the specification
sim: extract
	signoff run $(CONFIG)

# every bench at the typical corner, with its table
typical: extract
	signoff sim $(CONFIG) ac twotone dsgain noise supply wakeup power sleep stability kick --corner tt --out build/typical
	cat build/typical/spec/table.md

# drawn leaves and the schematic files that give each one's finger counts for the merge
LEAVES = lna_core lna_bias_main lna_bias_aux lna_enable
FINGERS_lna_core = circuits/lna_gm.spice circuits/lna_cascode.spice circuits/lna_switch.spice
FINGERS_lna_bias_main = circuits/lna_bias_main.spice
FINGERS_lna_bias_aux = circuits/lna_bias_aux.spice
FINGERS_lna_enable = circuits/lna_enable.spice

FINGERS_lna_macro = $(foreach leaf,$(LEAVES),$(FINGERS_$(leaf)))

# every drawn leaf, kit PCells placed and wired by gdstk, then the macro assembled from them, each
# with its wiring resistances
layout: $(addprefix layout-,$(LEAVES)) layout-lna_macro

layout-%:
	$(LAYOUT_PYTHON) layout/$*.py

layout-lna_macro: $(addprefix layout-,$(LEAVES))
	$(LAYOUT_PYTHON) layout/lna_macro.py

# LEF abstract of the macro
lef: layout-lna_macro
	$(LAYOUT_PYTHON) layout/lef.py

# Magic's netlist of every drawn leaf and of the flat macro, fingers merged into the schematic's instances
extract: $(addprefix extract-,$(LEAVES)) extract-lna_macro

extract-%: layout-%
	signoff extract layout/magic.toml $*
	$(LAYOUT_PYTHON) layout/merge_fingers.py build/extracted/$*.spice build/extracted/$*_merged.spice $(FINGERS_$*)

# plot of the drawn core for the documents
layout-png: layout-lna_core
	$(LAYOUT_PYTHON) layout/plot_layout.py build/gds/lna_core.gds doc/lna_core_layout.png

# plot of the drawn macro for the documents
macro-png: layout-lna_macro
	$(LAYOUT_PYTHON) layout/plot_layout.py build/gds/lna_macro.gds doc/lna_macro_layout.png lna_macro

# the kit's KLayout LVS deck on every drawn leaf and on the macro against its schematic, into
# build/klayout_lvs/CELL
klayout-lvs: $(addprefix klayout-lvs-,$(LEAVES)) klayout-lvs-lna_macro

klayout-lvs-%: layout-%
	"$${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module}" layout/klayout_lvs.py \
		--gds build/gds/$*.gds --schematic circuits/$*.spice --top $* --out build/klayout_lvs/$*

clean:
	rm -rf build spec
