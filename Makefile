# lofcal_baseband: build, simulate and sign off

CONFIG  := signoff/lofcal_baseband.toml
CONFIGS := $(CONFIG) signoff/lofcal_iq.toml signoff/a1_core.toml signoff/opamp_fd.toml signoff/trim_dac.toml signoff/comparator.toml signoff/lofcal_bias.toml signoff/a1_load.toml signoff/a1_switch_drive.toml signoff/rc_pole.toml signoff/tow_thomas_rc.toml signoff/lofcal_crossings.toml
CORNERS := tt ss_cold ff_hot
CORNER  ?= tt
VENV    := build/venv
PYTHON  := $(VENV)/bin/python

include mk/cosim.mk
include mk/layout.mk
include mk/flow.mk
include mk/plots.mk
include mk/large_signal.mk

.PHONY: all sim test unit signoff pending check-corner crossings large-signal clean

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

# Every configuration runs, the block configurations beside the channel's, and
# any verdict other than PASS or OPEN fails the target. Each run's output is
# printed whole once all have ended, in the order of CONFIGS.
signoff: cosim layout
	@mkdir -p build/logs
	@rm -f build/logs/*.status
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  { signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; } & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/logs/$$name.log; \
	  test "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 || { echo "error: signoff run $$config did not pass"; status=1; }; \
	done; exit $$status

# each block's shortest bench at the crossed corners, outside CI
crossings: cosim layout
	benches/crossings.sh

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit signoff pending

clean:
	rm -rf build
