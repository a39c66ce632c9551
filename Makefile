# lofcal_baseband: build, simulate and sign off

CONFIG  := signoff/lofcal_baseband.toml
CONFIGS := $(CONFIG) signoff/a1_core.toml signoff/opamp_fd.toml signoff/trim_dac.toml signoff/comparator.toml signoff/lofcal_crossings.toml
CORNERS := tt ss_cold ff_hot
CORNER  ?= tt
VENV    := build/venv
PYTHON  := $(VENV)/bin/python

include mk/cosim.mk
include mk/layout.mk
include mk/flow.mk
include mk/plots.mk

.PHONY: all sim test unit signoff pending check-corner crossings clean

all: cosim layout

$(VENV)/stamp: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "error: no corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2;; esac

# whole channel with its logic: calibration, then the gain steps
sim: check-corner cosim layout $(VENV)/stamp
	signoff sim $(CONFIG) channel --corner $(CORNER) --samples 0
	$(PYTHON) doc/plot_channel.py build/signoff/lofcal_baseband.sim.channel/spec/channel/$(CORNER) build/channel_$(CORNER).png
	@echo "waveform plot: build/channel_$(CORNER).png"

unit: $(VENV)/stamp
	$(PYTHON) -m pytest -q tests

# every configuration runs, and any verdict other than PASS or OPEN fails the target
signoff: cosim layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# each block's shortest bench at the crossed corners, outside CI
crossings: cosim layout
	benches/crossings.sh

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit signoff pending

clean:
	rm -rf build
