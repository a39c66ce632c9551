# lofcal_baseband: build, simulate and sign off

CONFIG  := signoff/lofcal_baseband.toml
CORNERS := tt ss_cold ff_hot
CORNER  ?= tt
VENV    := build/venv
PYTHON  := $(VENV)/bin/python

include mk/cosim.mk

.PHONY: all sim test unit signoff pending check-corner clean

all: cosim

$(VENV)/stamp: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "error: no corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2;; esac

# whole channel with its logic: calibration, then the gain steps
sim: check-corner cosim $(VENV)/stamp
	signoff sim $(CONFIG) channel --corner $(CORNER) --samples 0
	$(PYTHON) doc/plot_channel.py build/signoff/lofcal_baseband.sim.channel/spec/channel/$(CORNER) build/channel_$(CORNER).png
	@echo "waveform plot: build/channel_$(CORNER).png"

unit: $(VENV)/stamp
	$(PYTHON) -m pytest -q tests

signoff: cosim
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit signoff pending

clean:
	rm -rf build
