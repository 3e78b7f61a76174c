# punch-buffer build and checks

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/punch_buffer.toml
SIMDIR = build/signoff/punch_buffer.sim.$(1)/spec/$(1)
CORNERS := tt ss_cold ff_hot

.PHONY: all sim test pytest signoff pending layout layout-png op op-follower op-sleep op-loop clean

all: test

# wake-up at tt, with its waveform
sim:
	signoff sim $(MAIN) wake --corner tt
	$(PYTHON) meas/plot_wake.py $(call SIMDIR,wake)/tt/wake.raw build/wake_tt.png --title "Wake-up, tt, 1.05 V input"
	@echo "plot: build/wake_tt.png"

# unit tests, then every sign-off configuration
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -v tests

signoff: layout
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# core layout, drawn with klayout.db
layout:
	@mkdir -p build/layout
	$(LAYOUT_PYTHON) layout/pb_core.py build/layout/pb_core.gds

# picture of the core layout for doc/
layout-png: layout
	$(LAYOUT_PYTHON) layout/plot_layout.py build/layout/pb_core.gds doc/pb_core_layout.png

# operating-point runs, recorded under doc/
op: op-follower op-sleep op-loop

op-follower op-sleep op-loop: op-%:
	@mkdir -p build
	@rm -f build/op_$*.log
	@set -e; for corner in $(CORNERS); do \
	  signoff sim $(MAIN) op_$* --corner $$corner --schematic | tee -a build/op_$*.log; \
	  cat $(call SIMDIR,op_$*)/$$corner/run.log >> build/op_$*.log; \
	done
	$(PYTHON) meas/oprecord.py $* build/op_$*.log doc/op_$*.rst \
	  --date "$$(date -u +%Y-%m-%d)" --commit "$$(git rev-parse --short HEAD)"

clean:
	rm -rf build
