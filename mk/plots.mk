# Datasheet curves from the run folders of a sign-off run

PLOTS_DIR ?= build/signoff/lofcal_baseband/spec

.PHONY: plots
plots: $(VENV)/stamp
	$(PYTHON) doc/plot_gain.py $(PLOTS_DIR)/ac doc/gain.png
	$(PYTHON) doc/plot_noise.py $(PLOTS_DIR)/noise doc/noise.png
	$(PYTHON) doc/plot_channel.py $(PLOTS_DIR)/channel/tt doc/channel_tt.png
