PLOT_VENV   := build/plot-venv
SIGNOFF_OUT ?= build/signoff/timeamp

.PHONY: plots

# matplotlib is kept out of the build's own venv, because the unit tests must run without it
$(PLOT_VENV)/installed:
	rm -rf $(PLOT_VENV)
	$(PYTHON) -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install -q matplotlib==3.11.2 numpy==2.4.6
	touch $@

plots: $(PLOT_VENV)/installed
	$(PLOT_VENV)/bin/python doc/plots.py $(SIGNOFF_OUT) --out doc
	$(PLOT_VENV)/bin/python doc/rule_misses.py $(SIGNOFF_OUT)
