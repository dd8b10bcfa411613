# fieldpotential-amp

CORNER ?= tt
VDD ?= 1.2
TEMP ?= 27

PYTHON ?= python3

# a pipe into tee keeps the status of the command before it
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

# TEMP is a temperature here, and some tools take TEMP from the environment as their temporary folder
unexport TEMP
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# a process corner picks the configured corner of its passives; a configured name is taken as it is
CORNER_NAME := $(or $(filter $(CORNER),tt ss_hot ss_cold ff_hot),$(if $(filter ss,$(CORNER)),ss_hot),$(if $(filter ff,$(CORNER)),ff_hot))

.PHONY: setup sim test meas-test signoff gds layout plot mc crossings drift model model-verdict model-check records datasheet

# mismatch benches at every corner, and the crossings of the ranges that CI does not run
MC_CORNERS := tt ss_hot ss_cold ff_hot
CROSSINGS := ff_lowv ff_cold ss_bcs ff_wcs
CROSSING_BENCHES := ac noise loops headroom pseudores

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	@command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH"; exit 1; }
	@command -v iverilog >/dev/null || { echo "error: iverilog is not on PATH"; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "error: no ihp-sg13g2 under PDK_ROOT ($(PDK_ROOT))"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

sim: setup gds
	@test -n "$(CORNER_NAME)" || { echo "error: CORNER=$(CORNER) is not tt, ss, ff or a configured corner"; exit 1; }
	signoff sim signoff/channel.toml function --corner $(CORNER_NAME) --at vdd=$(VDD) --at temp=$(TEMP)

test: meas-test signoff
	@echo "--- signoff/pending"
	@cat signoff/pending

meas-test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup gds
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

mc: setup gds
	@mkdir -p build/mc
	@for corner in $(MC_CORNERS); do \
	  signoff sim signoff/channel.toml mismatch --corner $$corner --samples 30 > build/mc/mismatch_$$corner.txt || exit 1; \
	  cat build/mc/mismatch_$$corner.txt; \
	done
	signoff sim signoff/channel.toml psrr --corner tt --samples 30 | tee build/mc/psrr_tt.txt

crossings: setup gds
	@mkdir -p build/crossings doc/records
	@runs=""; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim crossings/crossings.toml $$bench --corner $$corner > build/crossings/$${bench}_$$corner.txt || exit 1; \
	  cat build/crossings/$${bench}_$$corner.txt; \
	  cp build/signoff/crossings.sim.$$bench/spec/values.csv build/crossings/$${bench}_$$corner.csv || exit 1; \
	  runs="$$runs $$corner:$$bench:build/crossings/$${bench}_$$corner.csv:build/signoff/crossings.sim.$$bench/netlists"; \
	done; done; \
	$(PYTHON) crossings/record.py --out doc/records/crossings.csv $$runs

# the drift after the settle pulse at the real pseudo-resistance, outside CI: five time constants of the
# channel's high-pass corner at ff_hot (0.23 Hz) take 3.5 s of record
DRIFT_RECORD ?= 3.5
drift: setup gds
	@mkdir -p build/drift
	signoff sim signoff/channel.toml drift --corner ff_hot --at tenfold=0 --at record=$(DRIFT_RECORD) | tee build/drift/drift_ff_hot.txt

# the drawn first-stage core; the kit's PCells need its KLayout path
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

gds:
	$(KLAYOUT) -r layout/lna_core.py

layout: gds
	signoff run signoff/lna_core.toml

plot: gds
	$(KLAYOUT) -r layout/plot.py

# the model fitted at one corner, then its self-checking testbench on those parameters
MODEL_OUT := build/model
MODEL_RUN = $(patsubst %/params.json,%,$(wildcard $(MODEL_OUT)/spec/model/*/params.json))

model: setup gds
	@test -n "$(CORNER_NAME)" || { echo "error: CORNER=$(CORNER) is not tt, ss, ff or a configured corner"; exit 1; }
	rm -rf $(MODEL_OUT)
	signoff sim signoff/channel.toml model --corner $(CORNER_NAME) --at vdd=$(VDD) --at temp=$(TEMP) --out $(MODEL_OUT) | tee $(MODEL_OUT).log
	$(MAKE) --no-print-directory model-verdict MODEL_LOG=$(MODEL_OUT).log
	$(MAKE) --no-print-directory model-check

# every row of the model bench met, from its log
model-verdict:
	@test -s "$(MODEL_LOG)" || { echo "error: no model bench log at '$(MODEL_LOG)'"; exit 1; }
	@if grep "^row [^ ]*, missed" $(MODEL_LOG); then echo "error: a row of the model bench is missed"; exit 1; fi
	@grep -q "^row model_gain, met" $(MODEL_LOG) || { echo "error: the model's row is not met"; exit 1; }

model-check:
	@test -n "$(MODEL_RUN)" || { echo "error: no fitted parameters under $(MODEL_OUT)"; exit 1; }
	$(PYTHON) -m model.measure check $(MODEL_RUN)

# long records on the model at the corner of the last make model
records: model
	$(PYTHON) -m model.records $(MODEL_RUN) --out doc/records

datasheet: setup
	$(PYTHON) -m datasheet.plots
	$(PYTHON) -m datasheet.build
