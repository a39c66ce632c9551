# Datasheet curves from the ac and noise benches' run folders of a sign-off run

PLOTS_DIR ?= build/signoff/lofcal_baseband/spec

.PHONY: plots
plots: $(VENV)/stamp
	$(PYTHON) doc/plot_gain.py $(PLOTS_DIR)/ac doc/gain.png
	$(PYTHON) doc/plot_noise.py $(PLOTS_DIR)/noise doc/noise.png
