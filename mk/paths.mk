# The paths' report with its histograms: tables, one CSV and one PNG a histogram

HISTOGRAMS = paths_stage_delay_error paths_stage_slew_error signoff_delay_error_on_grid signoff_delay_error_between \
	signoff_slew_error_on_grid signoff_slew_error_between paths_stage_ageing library_ageing
PATHS_DIR ?= build/report
PATHS_CORNERS ?= tt_025C_1v80,tt_150C_1v80,tt_150C_1v80_aged10y
PATHS_SIGNOFF ?= build/signoff/pufade/report.json

.PHONY: paths-report

# after sign-off, whose report on the same libraries the histograms read
paths-report: build $(VENV_STAMP)
	$(PUFADE) paths --corners $(PATHS_CORNERS) --report $(PATHS_DIR)/paths.md --signoff $(PATHS_SIGNOFF)
	$(PUFADE_PYTHON) scripts/plot_histograms.py $(foreach name,$(HISTOGRAMS),$(PATHS_DIR)/$(name).csv)
