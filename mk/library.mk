# Libraries run as shards under GNU parallel: a cell family outside CI, and CI's sample.
#   make grids FAMILY=inverters      refine and write grids/CELL.toml of every cell of the family
#   make library FAMILY=inverters    characterise the family at its corners, merge, sign off
# SHARD_JOBS shards run at once (default: the cores), SHARD_CELLS cells a shard, and
# SHARD_HOSTS passes GNU parallel's --sshlogin and --workdir to run shards on other hosts.

FAMILY ?=
empty :=
space := $(empty) $(empty)
comma := ,
FAMILY_DIR = build/family/$(FAMILY)
# corner=profile, none at a fresh corner: the two signed-off corners, and the fresh
# twin of the aged one, which only gives the report its ageing ratios
FAMILY_CORNERS = tt_025C_1v80=none tt_150C_1v80_aged10y=profiles/hot150.toml tt_150C_1v80=none
FAMILY_AGED = tt_150C_1v80_aged10y=profiles/hot150.toml
# every corner a family is characterised at, the fresh twin too, whose tables the ageing ratios interpolate
GRID_CORNERS = tt_025C_1v80,tt_150C_1v80,tt_150C_1v80_aged10y
SHARD_CELLS ?= 4
SHARD_JOBS ?= $(shell nproc)
SHARD_HOSTS ?=
PARALLEL = parallel --halt now,fail=1 --jobs $(SHARD_JOBS) $(SHARD_HOSTS)

# the sample as two shards of equal cost; pufade age has aged its cells already
SAMPLE_CORNERS = tt_025C_1v80=none tt_150C_1v80=none tt_150C_1v80_aged10y=none
SAMPLE_SHARDS = sky130_fd_sc_hd__fa_1,sky130_fd_sc_hd__clkbuf_8,sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__nand2_1 \
	sky130_fd_sc_hd__a2bb2oi_1,sky130_fd_sc_hd__nor4_2,sky130_fd_sc_hd__xnor2_1,sky130_fd_sc_hd__mux2_2
SAMPLE_CELLS = $(subst $(comma),$(space),$(SAMPLE_SHARDS))

.PHONY: family-inputs grids sample-grids library sample-shards

family-inputs:
	@[ -n "$(FAMILY)" ] && [ -f cells/$(FAMILY).txt ] && [ -f signoff/$(FAMILY).toml ] || \
		{ echo "FAMILY=NAME needs cells/NAME.txt and signoff/NAME.toml"; exit 1; }
	signoff extract signoff/$(FAMILY).toml

# One cell a job, at the family's three corners, from the start grid. The grids are
# written beside the run and copied into grids/ at the end, so that every job
# names the same clean commit. A cell of the CI sample keeps its committed
# grid, which make sample-grids extends over the sample's corners and the
# families' together.
grids: build family-inputs
	rm -rf $(FAMILY_DIR)/grids && mkdir -p $(FAMILY_DIR)/grids/out
	tail -n +2 cells/$(FAMILY).txt | grep -v -x -F $(foreach cell,$(SAMPLE_CELLS),-e $(cell)) | \
	parallel --halt never --jobs $(SHARD_JOBS) $(SHARD_HOSTS) \
		'$(PUFADE) --run-dir $(FAMILY_DIR)/grids/{#} -j 1 age --corner $(FAMILY_AGED) --cells {} > $(FAMILY_DIR)/grids/{#}.log 2>&1 && \
		 $(PUFADE) --run-dir $(FAMILY_DIR)/grids/{#} -j 1 grid --corners $(GRID_CORNERS) --out $(FAMILY_DIR)/grids/out --cells {} >> $(FAMILY_DIR)/grids/{#}.log 2>&1 \
		 || { echo "grid of {} failed ($(FAMILY_DIR)/grids/{#}.log)"; exit 1; }'; status=$$?; \
	cp $(FAMILY_DIR)/grids/out/*.toml grids/ 2>/dev/null; exit $$status

# the sample's committed grids, extended over the same corners, which are also
# the coldest, the hottest and the aged corner of CI's sample
sample-grids: build
	signoff extract signoff/pufade.toml
	$(PUFADE) age --corner $(FAMILY_AGED)
	rm -rf build/sample-grids
	$(PUFADE) grid --extend --corners $(GRID_CORNERS) \
		--out build/sample-grids --cells $(subst $(space),$(comma),$(SAMPLE_CELLS))
	cp build/sample-grids/*.toml grids/

# A failed shard stops the run before any merge, and the folder holds no
# library from an earlier run.
library: build family-inputs
	rm -rf $(FAMILY_DIR)/shards $(foreach pair,$(FAMILY_CORNERS),$(FAMILY_DIR)/$(firstword $(subst =, ,$(pair))))
	mkdir -p $(FAMILY_DIR)
	tail -n +2 cells/$(FAMILY).txt | xargs -n $(SHARD_CELLS) | tr ' ' , > $(FAMILY_DIR)/shards.txt
	$(PARALLEL) scripts/shard.sh $(FAMILY_DIR)/shards/{#} {1} {2} ::: $(FAMILY_CORNERS) :::: $(FAMILY_DIR)/shards.txt
	for pair in $(FAMILY_CORNERS); do corner=$${pair%%=*}; \
		$(PUFADE) merge --family $(FAMILY) --out $(FAMILY_DIR)/$$corner/pufade_$$corner.lib \
			$(FAMILY_DIR)/shards/*/$$corner/pufade_$$corner.lib || exit 1; \
	done
	signoff run signoff/$(FAMILY).toml > $(FAMILY_DIR)/signoff.txt; status=$$?; \
	cat $(FAMILY_DIR)/signoff.txt; \
	$(PUFADE) family-report $(FAMILY) || exit 1; \
	exit $$status

sample-shards: build
	rm -rf build/shards/sample $(foreach pair,$(SAMPLE_CORNERS),build/lib/$(firstword $(subst =, ,$(pair))))
	$(PARALLEL) scripts/shard.sh build/shards/sample/{#} {1} {2} ::: $(SAMPLE_CORNERS) ::: $(SAMPLE_SHARDS)
	for pair in $(SAMPLE_CORNERS); do corner=$${pair%%=*}; \
		$(PUFADE) merge --cells $(subst $(space),$(comma),$(SAMPLE_SHARDS)) --out build/lib/$$corner/pufade_$$corner.lib \
			build/shards/sample/*/$$corner/pufade_$$corner.lib || exit 1; \
	done
