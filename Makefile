# tsuga: build, benches and sign-off

VENV ?= build/venv
PYTHON3 ?= /usr/bin/python3
PYTHON := $(abspath $(VENV))/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/tsuga.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := build/sim

.PHONY: all venv test unit signoff sim-whole model trim-limit opamp-hd3 specific-current rppd-noise clean

all: rtl

include mk/logic.mk
include mk/crossings.mk
include mk/layout.mk
include mk/flow.mk
include mk/plots.mk

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

unit: venv
	$(PYTHON) -m pytest -q tests/test_*.py

# The whole check that CI runs
test: all venv unit signoff

# Every configuration runs whole and side by side, so that one configuration's single-threaded
# drc and lvs do not wait for another's benches. -k lets the others finish when one fails, and
# each configuration's output comes out in one piece when it ends.
SIGNOFF_RUNS := $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))
.PHONY: $(SIGNOFF_RUNS)

signoff: all venv
	@$(MAKE) --no-print-directory -k -j $(words $(CONFIGS)) --output-sync=target $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%:
	@start=$$(date +%s); status=0; \
	PATH=$(abspath $(VENV))/bin:$$PATH $(SIGNOFF) run signoff/$*.toml || status=$$?; \
	echo "== signoff/$*.toml took $$(( $$(date +%s) - start )) s"; exit $$status

# Main job: the macro trims itself and amplifies a 100 kHz tone, typical corner
sim-whole: all venv
	PATH=$(abspath $(VENV))/bin:$$PATH $(SIGNOFF) sim $(CONFIG) whole --corner tt

# The model at tt: its parameters from its own runs, its figures and the gain against the transistors
model: all venv
	PATH=$(abspath $(VENV))/bin:$$PATH $(SIGNOFF) sim $(CONFIG) model --corner tt

# Kit-level measurements outside sign-off, plain ngspice at the typical corner
$(SIM)/.spiceinit: mk/spiceinit
	@mkdir -p $(SIM)
	sed 's|@PDK_ROOT@|$(PDK_ROOT)|g; s|@ROOT@|$(CURDIR)|g' $< > $@

specific-current: $(SIM)/.spiceinit
	cd $(SIM) && ngspice -b $(CURDIR)/benches/specific_current.sp | grep -E '^(nmos|pmos)'

rppd-noise: $(SIM)/.spiceinit
	cd $(SIM) && ngspice -b $(CURDIR)/benches/rppd_noise.sp | grep -E '^(onoise|expected)'

clean:
	rm -rf build

trim-limit: all venv
	PATH=$(abspath $(VENV))/bin:$$PATH $(SIGNOFF) sim $(CONFIG) trim_limit --corner tt --samples 0

# The op-amp's own HD3, open loop on a settled record, at the five corners
opamp-hd3: all venv
	for corner in tt slow_cold slow_hot fast_hot skew_hot; do \
	  PATH=$(abspath $(VENV))/bin:$$PATH $(SIGNOFF) sim $(CONFIG) opamp_hd3 --corner $$corner --out build/opamp_hd3/$$corner | head -1; \
	done
