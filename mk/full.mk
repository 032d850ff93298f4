# The eight cells at all six corners, signed off with signoff/full.toml outside CI

FULL_CORNERS = tt_025C_1v80,tt_100C_1v80,tt_125C_1v80,tt_125C_1v80_aged10y,tt_150C_1v80,tt_150C_1v80_aged10y
HOT_CORNERS = tt_150C_1v80 tt_150C_1v80_aged10y tt_125C_1v80 tt_125C_1v80_aged10y

.PHONY: full

# The report is written whatever the verdict, and the target then fails
# unless sign-off passed or left only pending rows open.
full: build
	signoff extract signoff/full.toml
	$(PUFADE) age --corner tt_150C_1v80_aged10y=profiles/hot150.toml,tt_125C_1v80_aged10y=profiles/hot125.toml --report reports/aged_cells.md
	$(PUFADE) characterize --corners $(FULL_CORNERS)
	signoff run signoff/full.toml > build/signoff-full.txt; status=$$?; \
	cat build/signoff-full.txt; \
	$(PUFADE) library-report --corners $(FULL_CORNERS) --signoff build/signoff/full/report.json \
		--verdict build/signoff-full.txt --title "Liberty at every corner" --out reports/full_signoff.md || exit 1; \
	exit $$status
	$(MAKE) --no-print-directory paths-report PATHS_DIR=reports PATHS_CORNERS=$(FULL_CORNERS) PATHS_SIGNOFF=build/signoff/full/report.json
	$(PUFADE) worst $(foreach corner,$(HOT_CORNERS),build/lib/$(corner)/pufade_$(corner).lib) --paths reports/paths.csv \
		--report reports/worst_corner.md
