CONFIG := signoff/ldo.toml
RANGE ?= active
VIN ?= 1.08
JOBS ?= 8
PYTHON ?= python3
RUN ?= build/signoff/ldo
CROSSINGS_OUT ?= build/crossings

retention := $(if $(filter retention,$(RANGE)),1,0)

LAYOUT_OUT := build/layout
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRC_DECK := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
# The kit's DRC script imports KLayout's Python module, which the venv lacks and PYTHON_EXE has
DRC_PYTHON ?= $(or $(PYTHON_EXE),python3)

# The venv that .ci/run makes, with numpy and pytest for the post scripts, comes first when present.
export PATH := $(CURDIR)/build/ci/venv/bin:$(PATH)

.PHONY: typ corners mc unit test pass-sweep model datasheet compare-md crossings crossings-ranges crossings-startup crossings-range layout drc lvs pex rules plot

typ:
	signoff sim $(CONFIG) startup step loop noise regulator -j $(JOBS) --corner tt

corners:
	signoff sim $(CONFIG) step loop load_reg -j $(JOBS) --at retention=$(retention)
	signoff sim $(CONFIG) startup noise regulator -j $(JOBS)

# The crossings of the specification's ranges beyond the locked corners, run once and outside CI.
# Each part empties its own folder, and make -k crossings runs the others after one that stops.
crossings: crossings-ranges crossings-startup crossings-range

crossings-ranges:
	signoff sim benches/crossings.toml droop_unit idle step -j $(JOBS) --at retention=0,1 --out $(CROSSINGS_OUT)/ranges

crossings-startup:
	signoff sim benches/crossings.toml startup -j $(JOBS) --at fullload=0 --out $(CROSSINGS_OUT)/startup

crossings-range:
	signoff sim benches/crossings.toml range -j $(JOBS) --out $(CROSSINGS_OUT)/range

mc:
	signoff sim $(CONFIG) mc -j $(JOBS) --corner ss_cold --samples 30 --at vdd=$(VIN)

unit:
	$(PYTHON) -m pytest -q tests

# signoff builds nothing, so the core is drawn and extracted first
test: unit pex rules
	status=0; signoff run signoff/ldo_core.toml || status=1; signoff run $(CONFIG) || status=1; exit $$status

pass-sweep:
	$(PYTHON) scripts/pass_sweep.py

# The model bench at every corner, then the model's tables at typical with the transistors' noise
model:
	signoff sim $(CONFIG) model -j 5 --out build/model
	signoff sim $(CONFIG) noise_density --corner tt --at retention=0 --out build/model_noise
	$(PYTHON) -m model.report build/model/spec/model/tt/parameters.json \
		--noise build/model_noise/spec/noise_density/tt_retention_0.0/noise_density.txt

# The table reads the whole run in RUN. Without one the script simulates each row's corners
# itself, which takes well over an hour on two cores.
datasheet:
	test -x build/ci/venv/bin/python || python3 -m venv build/ci/venv
	build/ci/venv/bin/pip install --quiet --disable-pip-version-check numpy matplotlib
	build/ci/venv/bin/python scripts/datasheet.py --signoff $(RUN)

# The model's side reads the parameters that make model fitted
compare-md:
	$(PYTHON) scripts/compare_md.py
	$(PYTHON) -m model.compare build/model

# Drawn cells, each with the schematic files it is matched against, subcells first
DRC_CELLS := ldo_core
CELLS := ldo_pass_unit ldo_bias ldo_droop ldo_dynbias ldo_ea ldo_fvf ldo_range ldo_core
schematics_ldo_pass_unit := ldo_replica.spice ldo_pass_unit.spice
schematics_ldo_bias := ldo_bias.spice
schematics_ldo_droop := ldo_droop.spice
schematics_ldo_dynbias := ldo_dynbias.spice
schematics_ldo_ea := ldo_ea.spice
schematics_ldo_fvf := ldo_fvf.spice
schematics_ldo_range := ldo_range.spice
schematics_ldo_core := ldo_replica.spice ldo_pass_unit.spice ldo_bias.spice ldo_ea.spice ldo_fvf.spice \
	ldo_dynbias.spice ldo_droop.spice ldo_range.spice ldo_core.spice

# Old cells go first because Magic would paint over a .mag left from an earlier run
layout:
	mkdir -p $(LAYOUT_OUT)
	rm -f $(LAYOUT_OUT)/*.mag $(LAYOUT_OUT)/*.gds $(LAYOUT_OUT)/*.ext
	for cell in $(CELLS); do \
		(cd $(LAYOUT_OUT) && $(MAGIC) $(CURDIR)/layout/$$cell.tcl > $$cell.magic.log 2>&1) && test -f $(LAYOUT_OUT)/$$cell.gds \
			|| { tail -20 $(LAYOUT_OUT)/$$cell.magic.log; echo "layout: $$cell was not drawn"; exit 1; }; \
		grep -E "bounding box|Magic DRC" $(LAYOUT_OUT)/$$cell.magic.log; \
	done

# The core holds every other cell. Density is left to the finished macro. The deck takes its thread count from --density_thr.
drc: layout
	for cell in $(DRC_CELLS); do \
		$(DRC_PYTHON) $(DRC_DECK) --path=$(LAYOUT_OUT)/$$cell.gds --topcell=$$cell \
			--run_dir=$(LAYOUT_OUT)/drc/$$cell --mp=1 --density_thr=1 --no_density || exit 1; \
	done

# Capacitance only, hierarchical, with the schematic's instance and net names. Couplings under
# LUMP_FF go to ground at both nets, which moved the step bench's figures at tt by under 1 mV and
# made it 12 % faster (doc/design.rst, Layout).
LUMP_FF := 0.2
pex: layout
	rm -f $(LAYOUT_OUT)/ldo_core.pex_magic.spice $(LAYOUT_OUT)/ldo_core.extracted.spice
	cd $(LAYOUT_OUT) && CELL=ldo_core $(MAGIC) $(CURDIR)/layout/pex.tcl > ldo_core.pex.log 2>&1
	$(PYTHON) scripts/extracted_netlist.py --lump $(LUMP_FF) $(LAYOUT_OUT)/ldo_core.pex_magic.spice \
		$(LAYOUT_OUT)/ldo_core.extracted.spice

# The layout picture of the documents, committed with this generator
plot: layout
	$(DRC_PYTHON) scripts/layout_plot.py $(LAYOUT_OUT)/ldo_core.gds doc/layout_core.png

# Our own measure of LU.b and the wide-metal spacing rules on the whole core
rules: layout
	$(DRC_PYTHON) scripts/layout_rules.py $(LAYOUT_OUT)/ldo_core.gds ldo_core

# netgen exits 0 on a mismatch and on an error in its script, so the report is read, and an old one
# is removed first so that it cannot stand in
lvs: layout
	$(foreach cell,$(CELLS),\
		rm -f $(LAYOUT_OUT)/$(cell).lvs.report $(LAYOUT_OUT)/$(cell).lvs.spice && \
		(cd $(LAYOUT_OUT) && CELL=$(cell) $(MAGIC) $(CURDIR)/layout/extract.tcl > $(cell).extract.log 2>&1) && \
		CELL=$(cell) SCHEMATICS="$(schematics_$(cell))" LAYOUT_OUT=$(LAYOUT_OUT) netgen -batch source layout/lvs.tcl && \
		grep -q "Final result: Circuits match uniquely" $(LAYOUT_OUT)/$(cell).lvs.report && \
		! grep -q "Property errors" $(LAYOUT_OUT)/$(cell).lvs.report && ) true
