CONFIG := signoff/ldo.toml
RANGE ?= active
VIN ?= 1.08
JOBS ?= 8
PYTHON ?= python3
RUN ?= build/signoff/ldo
CROSSINGS_OUT ?= build/crossings

retention := $(if $(filter retention,$(RANGE)),1,0)

# The venv that .ci/run makes, with numpy and pytest for the post scripts, comes first when present.
export PATH := $(CURDIR)/build/ci/venv/bin:$(PATH)

.PHONY: typ corners mc unit test pass-sweep model datasheet compare-md crossings crossings-ranges crossings-startup crossings-range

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

test: unit
	signoff run $(CONFIG)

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
