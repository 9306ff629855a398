CONFIG ?= signoff/limora.toml
BENCH ?= ldo_cal
CORNER ?= tt
PYTHON ?= build/venv/bin/python
JOBS ?= 6
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS = ss_hot,ff_cold,ff_hot_low,ss_bcs,ff_wcs

.PHONY: setup rtl gmid bench demo test signoff check clean crossings offsets mismatch noise-breakdown body-drive \
	layout layout-plot model flow model-plots

build/.setup: scripts/setup.sh
	sh scripts/setup.sh
	mkdir -p build && touch $@

setup: build/.setup

rtl: setup
	sh scripts/build_rtl.sh

model: setup
	mkdir -p build/model
	openvaf model/limora_loop.va -o build/model/limora_loop.osdi

gmid: setup
	$(PYTHON) scripts/gmid_sweep.py

flow: setup
	$(PYTHON) flow/fsm_flow.py

bench: rtl model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

demo: rtl model
	signoff sim $(CONFIG) ldo_cal --corner tt --samples 0

layout: setup
	$(PYTHON) layout/ea_core.py

layout-plot: layout
	klayout -zz -r layout/plot.py -rd gds=build/gds/ea_core.gds -rd png=doc/plots/ea_core_layout.png

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl model
	signoff run $(CONFIG)

check: test layout model
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "signoff/pending:"
	@cat signoff/pending

# runs outside ci, recorded in the datasheet

crossings: rtl model
	signoff sim crossings/limora_crossings.toml bias_startup ea_ac op_window trim_dac comparator \
		fb_select rppd_noise limit_stability cal_offset stability psrr noise load_step model_psrr \
		--corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/runs/crossings

offsets: rtl model
	signoff sim $(CONFIG) cal_offset --corner tt --samples 30 -j $(JOBS) --out build/runs/offsets
	$(PYTHON) scripts/offsets.py build/runs/offsets doc/plots/offsets.png

mismatch: rtl model
	signoff sim $(CONFIG) ldo_cal --corner ss_cold,ff_hot --samples 6 --at iload=5m -j $(JOBS) --out build/runs/mismatch

body-drive: rtl model
	signoff sim crossings/limora_crossings.toml body_drive_sweep --corner tt,ss_cold,ff_hot \
		-j 3 --out build/runs/body_drive
	$(PYTHON) scripts/plot_body_drive.py build/runs/body_drive doc/plots/body_drive.png

noise-breakdown: rtl model
	signoff sim crossings/limora_crossings.toml noise_breakdown --corner tt,ss_cold,ff_hot \
		--schematic -j 3 --out build/runs/noise_breakdown

model-plots: model
	signoff sim $(CONFIG) model_psrr --corner tt,ss_cold,ff_hot --out build/runs/model_plots -j 3
	$(PYTHON) scripts/plot_model_psrr.py build/runs/model_plots doc/plots/psrr_model.png doc/plots/noise_model.png

clean:
	rm -rf build
