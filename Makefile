CONFIG := signoff/ldo.toml
RANGE ?= active
VIN ?= 1.08
JOBS ?= 8
PYTHON ?= python3

retention := $(if $(filter retention,$(RANGE)),1,0)

# The venv that .ci/run makes, with numpy and pytest for the post scripts, comes first when present.
export PATH := $(CURDIR)/build/ci/venv/bin:$(PATH)

.PHONY: typ corners mc unit test pass-sweep compare-md

typ:
	signoff sim $(CONFIG) startup step loop noise regulator -j $(JOBS) --corner tt

corners:
	signoff sim $(CONFIG) step loop load_reg -j $(JOBS) --at retention=$(retention)
	signoff sim $(CONFIG) startup noise regulator -j $(JOBS)

mc:
	signoff sim $(CONFIG) mc -j $(JOBS) --corner ss_cold --samples 30 --at vdd=$(VIN)

unit:
	$(PYTHON) -m pytest -q tests

test: unit
	signoff run $(CONFIG)

pass-sweep:
	$(PYTHON) scripts/pass_sweep.py

compare-md:
	$(PYTHON) scripts/compare_md.py
