# naktu-ook: build, benches and sign-off

SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
BUILD := build

.PHONY: all build link link-halfstep crossings feed-sweep test pytest signoff pending envelope link-residual clean

all: build

include rtl/rtl.mk
include sizing/sizing.mk
include layout/layout.mk
include doc/plots/plots.mk

build: cosim logic-netlist envelope layout

# carrier envelope include, regenerated and compared with the committed one
envelope:
	$(PYTHON) benches/prbs.py --pwl | cmp -s - benches/prbs7_env.inc || \
	  { echo "benches/prbs7_env.inc differs from its generator"; exit 1; }

link: build
	$(SIGNOFF) sim signoff/naktu.toml link --corner tt --at gbps=2.5

# the link at tt with half the step, and the change in one level and jitter
link-halfstep: build
	mkdir -p $(BUILD)
	set -o pipefail; $(SIGNOFF) sim signoff/naktu.toml link linkhalf --corner tt --at gbps=2.5 --at vin_mv=30 \
	  | tee $(BUILD)/halfstep.log
	$(PYTHON) benches/halfstep.py $(BUILD)/halfstep.log

# each block's shortest bench at the crossed corners, the model where the one level is least, and
# the link with a residual offset at ss_hot and ff_cold
CROSSED := ss_hot,ff_cold,ff_hot_low,tt_wcs,tt_bcs
# Every command runs even if one before it reports a failure, and the target fails after them.
crossings: build
	@status=0; \
	$(SIGNOFF) sim corners/crossings.toml bias dac c2c ac --corner $(CROSSED) --samples 0 || status=1; \
	$(SIGNOFF) sim corners/crossings.toml model --corner ss_hot || status=1; \
	$(SIGNOFF) sim corners/crossings.toml linkres --corner ss_hot,ff_cold \
	  --at gbps=2.5 --at vin_mv=30 --at residual_mv=1.5,-1.5 || status=1; \
	exit $$status

# the input network with the feed inductance of the base wiring at half and at one and a half
# times its estimate: ac at three corners and the link at tt, each in a copy of the project
# Every run is made and printed before the target returns a miss or a failure.
FEED := 11p 33p
feed-sweep: build
	@status=0; for feed in $(FEED); do \
	  copy=$(BUILD)/feed/$$feed; rm -rf $$copy; mkdir -p $$copy/build; \
	  git ls-files -z | xargs -0 cp --parents -t $$copy; \
	  cp -r $(BUILD)/cosim $(BUILD)/gds $$copy/build/; \
	  sed -i -E "s/^(Lfeed[pn] \S+ \S+) 22p/\1 $$feed/" $$copy/spice/naktu_input.spice; \
	  grep -q "^Lfeedp .* $$feed" $$copy/spice/naktu_input.spice || { echo "feed $$feed not set"; exit 1; }; \
	  echo "== feed $$feed a side"; \
	  (cd $$copy && $(SIGNOFF) sim signoff/naktu.toml ac --corner tt,slow,fast) || status=1; \
	  (cd $$copy && $(SIGNOFF) sim signoff/naktu.toml link --corner tt --at gbps=2.5 --at vin_mv=30) || status=1; \
	done; exit $$status

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; \
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	exit $$status

# the model's jitter and bit-error ratio for each offset seed of the last signoff run
link-residual:
	@echo "== link with residual offset (model, offset seeds of build/signoff/naktu)"
	$(PYTHON) model/seeds.py $(BUILD)/signoff/naktu/spec

pending:
	@echo "== signoff/pending"; cat signoff/pending

# every check runs, and the pending list is printed, before the status is returned
test: build sizing
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory link-residual || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf $(BUILD)
