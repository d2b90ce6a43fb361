# AURIM make targets

CONFIG := signoff/aurim.toml
CORNER ?= tt_1v80_27
VENV := build/venv
PYTHON_EXE ?= /opt/eda/bin/python3
SIM = signoff sim $(CONFIG)
FRONT_END_BENCHES := transfer psrr wake supply noise stability startup
SIGNOFF_CORNERS := tt_1v80_27 ss_1v62_m40 ff_1v98_105
CROSSINGS := ss_1v62_105 ff_1v98_m40 sf_1v62_m40 fs_1v62_105
CROSSINGS_CONFIG := signoff/crossings/aurim_crossings.toml
CROSSING_BENCHES := transfer psrr wake supply noise stability startup gradient model trim trim_sign cal_decision modes
FLOW_GDS := build/flow/results/sky130hd/aurim_cal/base/6_final.gds
# Each drawn block has its script layout/BLOCK.py and its configuration signoff/BLOCK.toml.
LAYOUT_BLOCKS := aurim_mirror aurim_load aurim_fold aurim_bias
LAYER_PROPERTIES := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
PICTURE := 1200 600
PICTURE_aurim_mirror := 1600 400
PICTURE_aurim_load := 800 440
PICTURE_aurim_fold := 640 660
PICTURE_aurim_bias := 800 420
BLOCK_BENCHES := bias_dc bias_startup fold_dc mirror_dc load_dc buffer_dc buffer_stability buffer_psrr buffer_tran buffer_noise

# Put the venv first on PATH, because signoff starts the post scripts and commands as python3.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv netlist bench blocks mc wake gradient trim search logic cosim calibrate test pytest signoff layout flow drc lvs extract pex corners linearity datasheet clean

all: netlist

# Python environment
venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	@echo "make: creating $(VENV) from requirements.txt"
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# regenerate the mirror netlist from its slot pattern and the fold's mains from its finger table
netlist: spice/aurim_mirror.spice spice/aurim_fold.spice

spice/aurim_mirror.spice: spice/aurim_mirror.py aurim/pattern.py
	python3 spice/aurim_mirror.py

spice/aurim_fold.spice: spice/aurim_fold.py aurim/fold_fingers.py
	python3 spice/aurim_fold.py

bench: venv netlist layout
	$(SIM) $(FRONT_END_BENCHES) --corner $(CORNER)

blocks: venv netlist layout
	$(SIM) $(BLOCK_BENCHES) --corner $(CORNER)

# print the ratio spread as the ratio_mismatch row's sigma/mean
mc: venv netlist layout
	$(SIM) mirror_mc --corner $(CORNER) --samples 30

wake: venv netlist layout
	$(SIM) wake --corner $(CORNER)

gradient: venv netlist layout
	$(SIM) gradient fold_gradient --corner $(CORNER)

# run the calibrated mode's benches at one corner: the trim's 128 codes, the decision time and the mode changes
trim: venv netlist layout
	$(SIM) trim cal_decision modes --corner $(CORNER)

# run the offset search on the 30 fixed-seed samples at tt_1v80_27
search: venv netlist layout
	$(SIM) cal_search --corner tt_1v80_27 --samples 30

# run the offset search's logic in its Icarus testbench, in build/logic
logic:
	python3 -m aurim.logic

# compile the search logic for the mixed-signal bench's d_cosim, every time, so that a patched RTL is never stale
cosim:
	@mkdir -p build/cosim
	iverilog -g2012 -o build/cosim/aurim_cal_cosim.vvp benches/lib/aurim_cal_cosim.sv rtl/aurim_cal.sv

# run the search with its logic on the transistors at one corner and print its code and residual offset
calibrate: venv netlist layout cosim
	$(SIM) cal_mixed --corner $(CORNER)

# the test command: the unit tests and the whole sign-off, side by side
test:
	$(MAKE) --no-print-directory -j2 pytest signoff

pytest: venv netlist layout
	python3 -m pytest -q tests

signoff: venv netlist layout cosim
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; signoff run $$config; \
	done

# draw every drawn block into build/gds and render its picture into doc/
layout:
	$(foreach block,$(LAYOUT_BLOCKS),$(call draw_block,$(block)))

define draw_block
	$(PYTHON_EXE) layout/$(1).py
	$(PYTHON_EXE) layout/render.py build/gds/$(1).gds doc/$(1)_layout.png $(LAYER_PROPERTIES) $(or $(PICTURE_$(1)),$(PICTURE)) layout/$(1).py

endef

# harden the calibration logic through the stock OpenROAD flow into build/flow, print its figures and render its picture into doc/
flow:
	python3 -m aurim.flow
	$(PYTHON_EXE) layout/render.py $(FLOW_GDS) doc/aurim_cal_layout.png $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp 600 600 "the stock OpenROAD flow (make flow)"

drc: venv netlist layout
	@set -e; for block in $(LAYOUT_BLOCKS); do signoff run signoff/$$block.toml --only drc; done

lvs: venv netlist layout
	@set -e; for block in $(LAYOUT_BLOCKS); do signoff run signoff/$$block.toml --only lvs; done

extract: venv netlist layout
	@set -e; for block in $(LAYOUT_BLOCKS); do signoff extract signoff/$$block.toml; done

# print OUT's and X's extracted capacitance, then run the ratio spread, the rejection at every corner and the transfer on the extracted blocks
pex: extract
	python3 -m aurim.wiring build/extracted/aurim_mirror.spice --net OUT --to VSS,SENSE
	python3 -m aurim.wiring build/extracted/aurim_fold.spice --cell aurim_fold --net X --to VSS,HOLD,LOAD
	signoff sim signoff/aurim_mirror.toml mirror_mc --corner tt_1v80_27 --samples 30
	@set -e; for corner in $(SIGNOFF_CORNERS); do $(SIM) psrr --corner $$corner; done
	$(SIM) transfer --corner tt_1v80_27

# run the front end at the crossings that the sign-off corners leave out, outside CI
corners: venv netlist layout
	@mkdir -p build/corners
	@for corner in $(CROSSINGS); do \
	  echo "make corners: $$corner"; \
	  signoff sim $(CROSSINGS_CONFIG) $(CROSSING_BENCHES) --corner $$corner > build/corners/$$corner.log 2>&1 \
	    || echo "make corners: signoff sim ended with status $$? at $$corner, so a row missed or a bench failed"; \
	  cat build/corners/$$corner.log; \
	done
	python3 -m aurim.corners $(CROSSINGS_CONFIG) build/corners doc/corners.rst

# sweep the model against the transistors from 5 to 200 uA at each corner, outside CI
# Each corner's model bench writes build/linearity/CORNER.csv and judges the model's rows as well.
linearity: venv netlist layout
	@mkdir -p build/linearity
	rm -f build/linearity/*.csv
	@set -e; for corner in $(SIGNOFF_CORNERS); do \
	  echo "make linearity: $$corner"; \
	  AURIM_LINEARITY_CSV=$(CURDIR)/build/linearity/$$corner.csv $(SIM) model --corner $$corner --out build/linearity/run_$$corner; \
	done
	python3 -m aurim.model --linearity-summary build/linearity

# run the datasheet's sims into build/datasheet, then draw its curves and write its tables into doc/datasheet
datasheet: venv netlist layout cosim
	python3 -m aurim.datasheet

clean:
	rm -rf build
