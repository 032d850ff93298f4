# Outside CI: the burn-in bench at every K2 and burn-in time of the sweep, with its plot

.PHONY: burnin-sweep

burnin-sweep: build extract-sample $(VENV_STAMP)
	$(PUFADE) burnin --sweep
	$(PUFADE_PYTHON) scripts/plot_burnin.py reports/burnin_sweep.csv
