CONFIG ?= signoff/limora.toml
BENCH ?= ldo_cal
CORNER ?= tt
PYTHON ?= python3

.PHONY: setup rtl gmid bench demo test signoff check clean

build/.setup: scripts/setup.sh
	sh scripts/setup.sh
	mkdir -p build && touch $@

setup: build/.setup

rtl: setup
	sh scripts/build_rtl.sh

gmid: setup
	$(PYTHON) scripts/gmid_sweep.py

bench: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

demo: rtl
	signoff sim $(CONFIG) ldo_cal --corner tt --samples 0

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

check: test
	signoff run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
