# punch-buffer build and checks

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/punch_buffer.toml
SIMDIR = build/signoff/$(1).sim.$(2)/spec/$(2)
CORNERS := tt ss_cold ff_hot

.PHONY: all sim test pytest signoff pending layout layout-png model op op-follower op-sleep op-loop \
  noise datasheet corners cmrr conversions clean

all: test

# one wake-up at tt with a 1.05 V input, with its waveform
sim:
	signoff sim $(MAIN) wake --corner tt --samples 0 --at vin=1.05
	$(PYTHON) meas/plot_wake.py $(call SIMDIR,punch_buffer,wake)/tt_vin_1.05/wake.raw build/wake_tt.png --title "Wake-up, tt, 1.05 V input"
	@echo "plot: build/wake_tt.png"

# unit tests, then every sign-off configuration
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -v tests

signoff: layout model
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# behavioural model, compiled with OpenVAF
model: build/model/punch_buffer.osdi

build/model/punch_buffer.osdi: model/punch_buffer.va
	@mkdir -p build/model
	openvaf $< -o $@

# block and macro layouts with the macro's LEF, drawn with klayout.db
BLOCKS := pb_core pb_sleep pb_kick

layout:
	@mkdir -p build/layout
	@set -e; for block in $(BLOCKS); do \
	  $(LAYOUT_PYTHON) layout/$$block.py build/layout/$$block.gds; \
	done
	$(LAYOUT_PYTHON) layout/punch_buffer.py build/layout

# pictures of the core and the macro for doc/
layout-png: layout
	$(LAYOUT_PYTHON) layout/plot_layout.py build/layout/pb_core.gds doc/pb_core_layout.png
	$(LAYOUT_PYTHON) layout/plot_layout.py build/layout/punch_buffer.gds doc/punch_buffer_layout.png

# operating-point runs, recorded under doc/
op: op-follower op-sleep op-loop

op-follower op-sleep op-loop: op-%:
	@mkdir -p build
	@rm -f build/op_$*.log
	@set -e; for corner in $(CORNERS); do \
	  signoff sim $(MAIN) op_$* --corner $$corner --schematic | tee -a build/op_$*.log; \
	  cat $(call SIMDIR,punch_buffer,op_$*)/$$corner/run.log >> build/op_$*.log; \
	done
	$(PYTHON) meas/oprecord.py $* build/op_$*.log doc/op_$*.rst \
	  --date "$$(date -u +%Y-%m-%d)" --commit "$$(git rev-parse --short HEAD)"

# output noise estimate at three corners, recorded under doc/
noise:
	@mkdir -p build/noise
	@set -e; for corner in $(CORNERS); do \
	  signoff sim $(MAIN) noise --corner $$corner; \
	  rm -rf build/noise/$$corner; mkdir -p build/noise/$$corner; \
	  cp $(call SIMDIR,punch_buffer,noise)/$$corner/{noise.raw,cells.spice,run.log} build/noise/$$corner/; \
	done
	$(PYTHON) meas/noise.py record build/noise doc/noise.rst --corners "$(CORNERS)" \
	  --date "$$(date -u +%Y-%m-%d)" --commit "$$(git describe --always --dirty)"

# datasheet tables and figures from the sign-off runs already in build/
DATASHEET_FLAGS ?=

datasheet:
	$(PYTHON) meas/datasheet.py $(DATASHEET_FLAGS) --command "make datasheet$(if $(DATASHEET_FLAGS), DATASHEET_FLAGS=$(DATASHEET_FLAGS))" \
	  --date "$$(date -u +%Y-%m-%d)" --commit "$$(git describe --always --dirty)"

# crossings outside CI, recorded under doc/
CROSSINGS := corners/crossings.toml
CROSS_CORNERS := tt ss_cold ff_hot ss_cold_low ss_cold_nom ss_hot ff_hot_lowv ff_cold \
  tt_low tt_high ff_hot_nom ff_hot_high sf_cold fs_cold sf_hot fs_hot fs_hot_high
MISMATCH_CORNERS := ss_cold_low ss_cold
MISMATCH_SAMPLES := 20
OFFSET_SAMPLES := 300

corners:
	@mkdir -p build
	@log=build/corners.log; : > $$log; \
	cross() { \
	  echo "corners: $$*"; echo "== run $$*" >> $$log; status=0; \
	  bench=$$1; corner=$$2; shift 2; \
	  signoff sim $(CROSSINGS) $$bench --corner $$corner "$$@" >> $$log 2>&1 || status=$$?; \
	  echo "== exit $$status" >> $$log; \
	}; \
	for corner in $(CROSS_CORNERS); do \
	  cross op_follower $$corner; cross ac $$corner; \
	  cross wake $$corner --samples 0; \
	  cross sleep $$corner; cross convert $$corner; cross sensor $$corner; \
	  cross static $$corner; cross noise $$corner; \
	done; \
	for corner in $(MISMATCH_CORNERS); do \
	  cross wake $$corner --samples $(MISMATCH_SAMPLES); \
	done; \
	cross offset tt --samples $(OFFSET_SAMPLES)
	$(PYTHON) -m meas.crossrecord $(CROSSINGS) build/corners.log doc/crossings.rst \
	  --date "$$(date -u +%Y-%m-%d)" --commit "$$(git describe --always --dirty)"

# CMRR equation against the ac testbench, recorded under doc/
CMRR_CORNERS := tt ss_cold ff_hot ss_cold_low sf_cold fs_cold

cmrr:
	@mkdir -p build/cmrr
	@set -e; for corner in $(CMRR_CORNERS); do \
	  echo "cmrr: $$corner"; \
	  signoff sim $(CROSSINGS) op_follower --corner $$corner > /dev/null; \
	  cp $(call SIMDIR,crossings,op_follower)/$$corner/run.log build/cmrr/op_$$corner.log; \
	  cp $(call SIMDIR,crossings,op_follower)/$$corner/cells.spice build/cmrr/cells_$$corner.spice; \
	  signoff sim $(CROSSINGS) ac --corner $$corner > build/cmrr/ac_$$corner.txt || true; \
	done
	$(PYTHON) -m meas.cmrr $(CROSSINGS) build/cmrr doc/cmrr.rst --corners "$(CMRR_CORNERS)" \
	  --date "$$(date -u +%Y-%m-%d)" --commit "$$(git describe --always --dirty)"

# duty-cycled conversions of the model outside CI, recorded under doc/
CONVERSION_CORNERS := tt ss_cold ff_hot ss_cold_low
MODELDIR = $(call SIMDIR,punch_buffer,model)

conversions: layout
	@for corner in $(CONVERSION_CORNERS); do \
	  folder=build/conversions/$$corner; rm -rf $$folder; mkdir -p $$folder; \
	  step() { \
	    name=$$1; shift; echo "conversions: $$corner $$name"; status=0; \
	    "$$@" 2>&1 | tee $$folder/$$name.log || status=$$?; \
	    echo $$status > $$folder/$$name.exit; \
	  }; \
	  rm -f $(MODELDIR)/$$corner/model_card.spice $(MODELDIR)/$$corner/punch_buffer.osdi; \
	  step model signoff sim $(MAIN) model --corner $$corner; \
	  cp $(MODELDIR)/$$corner/model_card.spice $(MODELDIR)/$$corner/punch_buffer.osdi $$folder/ \
	    2> /dev/null || true; \
	  step convert signoff sim $(MAIN) convert --corner $$corner; \
	  step conversions $(PYTHON) meas/conversions.py run $(MAIN) $$corner $$folder; \
	done
	$(PYTHON) meas/conversions.py record $(MAIN) build/conversions doc/conversions.rst \
	  --corners "$(CONVERSION_CORNERS)" \
	  --date "$$(date -u +%Y-%m-%d)" --commit "$$(git describe --always --dirty)"

clean:
	rm -rf build
