CONFIG ?= signoff/limora.toml
BENCH ?= ldo_cal
CORNER ?= tt
PYTHON ?= build/venv/bin/python
JOBS ?= 6
DEMO_OUT ?= build/runs/demo
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS = ss_hot,ff_cold,ff_hot_low,ss_bcs,ff_wcs,ff_cold_wcs
CORNERS = tt,ss_cold,ff_hot,$(CROSSINGS)

.PHONY: setup rtl views gmid bench demo test signoff check clean crossings offsets mismatch noise-breakdown body-drive \
	layout layout-plot model flow model-plots loop-gain trim-margin

build/.setup: scripts/setup.sh
	sh scripts/setup.sh
	mkdir -p build && touch $@

setup: build/.setup

# built files, remade only when their sources change, so a run never reads a half-written one
build/rtl/cal_fsm_cosim.vvp: rtl/cal_fsm.sv rtl/cal_fsm_cosim.sv scripts/build_rtl.sh build/.setup
	sh scripts/build_rtl.sh

build/model/limora_loop.osdi: model/limora_loop.va build/.setup
	mkdir -p build/model
	openvaf model/limora_loop.va -o $@

build/gds/ea_core.gds: layout/ea_core.py layout/devices.py build/.setup
	$(PYTHON) layout/ea_core.py

rtl: build/rtl/cal_fsm_cosim.vvp

model: build/model/limora_loop.osdi

layout: build/gds/ea_core.gds

# everything a simulation of the regulator reads
views: rtl model layout

gmid: setup
	$(PYTHON) scripts/gmid_sweep.py

flow: setup
	$(PYTHON) flow/fsm_flow.py

bench: views
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

demo: views
	signoff sim $(CONFIG) ldo_cal --corner tt --samples 0 --out $(DEMO_OUT)

layout-plot: layout
	klayout -zz -r layout/plot.py -rd gds=build/gds/ea_core.gds -rd png=doc/plots/ea_core_layout.png

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: views
	signoff run $(CONFIG)

check: test views
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "signoff/pending:"
	@cat signoff/pending

# runs outside ci, recorded in the datasheet

crossings: views
	signoff sim crossings/limora_crossings.toml bias_startup ea_ac op_window trim_dac comparator \
		fb_select rppd_noise limit_stability cal_offset stability psrr noise load_step model_psrr \
		ldo_cal ldo_limit_exit --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/runs/crossings

loop-gain: views
	signoff sim crossings/limora_crossings.toml stability --corner $(CORNERS) --samples 0 \
		--at iload=50u,200u,500u,5m --at esr=20m,100m,200m -j $(JOBS) --out build/runs/loop_gain
	$(PYTHON) scripts/plot_loop_gain.py build/runs/loop_gain doc/plots/loop_gain.png --corners $(CORNERS)

trim-margin: views
	signoff sim crossings/limora_crossings.toml stability --corner ff_cold,ff_cold_wcs --samples 0 \
		--at code=0,16,31 --at iload=50u,200u,500u,5m --at esr=20m,200m -j $(JOBS) --out build/runs/trim_margin

offsets: views
	signoff sim $(CONFIG) cal_offset --corner tt --samples 30 -j $(JOBS) --out build/runs/offsets
	$(PYTHON) scripts/offsets.py build/runs/offsets doc/plots/offsets.png

mismatch: views
	signoff sim $(CONFIG) ldo_cal --corner ss_cold,ff_hot --samples 6 --at iload=5m -j $(JOBS) --out build/runs/mismatch

body-drive: views
	signoff sim crossings/limora_crossings.toml body_drive_sweep --corner tt,ss_cold,ff_hot \
		-j 3 --out build/runs/body_drive
	$(PYTHON) scripts/plot_body_drive.py build/runs/body_drive doc/plots/body_drive.png

noise-breakdown: views
	signoff sim crossings/limora_crossings.toml noise_breakdown --corner tt,ss_cold,ff_hot \
		--schematic -j 3 --out build/runs/noise_breakdown

model-plots: views
	signoff sim $(CONFIG) model_psrr --corner tt,ss_cold,ff_hot --out build/runs/model_plots -j 3
	$(PYTHON) scripts/plot_model_psrr.py build/runs/model_plots doc/plots/psrr_model.png doc/plots/noise_model.png

clean:
	rm -rf build
