# fieldpotential-amp

CORNER ?= tt
VDD ?= 1.2
TEMP ?= 27

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# a process corner picks the configured corner of its passives; a configured name is taken as it is
CORNER_NAME := $(or $(filter $(CORNER),tt ss_hot ss_cold ff_hot),$(if $(filter ss,$(CORNER)),ss_hot),$(if $(filter ff,$(CORNER)),ff_hot))

.PHONY: setup sim test meas-test signoff gds layout plot mc crossings model datasheet

# mismatch benches at every corner, and the crossings of the ranges that CI does not run
MC_CORNERS := tt ss_hot ss_cold ff_hot
CROSSINGS := ff_lowv ff_cold ss_bcs ff_wcs
CROSSING_BENCHES := ac noise loops headroom pseudores

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	@command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH"; exit 1; }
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
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim crossings/crossings.toml $$bench --corner $$corner > build/crossings/$${bench}_$$corner.txt || exit 1; \
	  cat build/crossings/$${bench}_$$corner.txt; \
	done; done

# the drawn first-stage core; the kit's PCells need its KLayout path
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

gds:
	$(KLAYOUT) -r layout/lna_core.py

layout: gds
	signoff run signoff/lna_core.toml

plot: gds
	$(KLAYOUT) -r layout/plot.py

# not built yet; each stands in signoff/pending
model datasheet:
	@echo "error: make $@ is not built yet (see signoff/pending)"; exit 1
