# Planted bugs of the ageing step and of the paths: each must fail its test

NOR4_HAND = age:every_dvth_of_an_aged_nor4_2_matches_a_hand_calculation
INV_BIAS_HAND = age:a_forward_biased_inv_1_matches_a_hand_calculation
PATH_LOADS = sta_paths:mixed1_times_each_stage_on_its_own_group_and_load
# patch:test file:test
AGE_FAULTS = hot_temperature_sign:$(NOR4_HAND) swapped_probability:$(NOR4_HAND) dropped_duty:$(NOR4_HAND) \
	flipped_body_bias:$(INV_BIAS_HAND) spef_without_wire:$(PATH_LOADS) spef_without_resistors:$(PATH_LOADS) \
	swapped_path_edges:paths_spice:chain11_first_stage_matches_the_committed_library
FAULT_TREE = build/faults/tree
FAULT_TARGET = build/faults/target
# each patch changes a line or two, so the copy builds incrementally
FAULT_CARGO = CARGO_TARGET_DIR=$(CURDIR)/$(FAULT_TARGET) CARGO_PROFILE_RELEASE_INCREMENTAL=true $(CARGO)

.PHONY: planted-faults

# One copy of the project takes each patch in turn, so that cargo rebuilds
# only the crate between faults, and its target folder starts from a copy of
# the project's, so that the crates it depends on are not built again. The
# copy keeps a target folder of its own, because a shared one would take the
# faulty binary as target/release/pufade. A fault counts as caught only when
# the copy builds and its hand calculation itself reports FAILED.
planted-faults:
	@rm -rf $(FAULT_TREE) $(FAULT_TARGET) && mkdir -p $(FAULT_TREE) $(FAULT_TARGET)/release
	@tar -c --exclude=./build --exclude=./target --exclude=./.git . | tar -x -C $(FAULT_TREE)
	@if [ -d target/release/deps ]; then cp -r target/release/deps target/release/build target/release/.fingerprint $(FAULT_TARGET)/release/; fi
	@for pair in $(AGE_FAULTS); do \
		fault=$${pair%%:*}; file=$${pair#*:}; file=$${file%%:*}; test=$${pair##*:}; \
		tar -c --exclude=./build --exclude=./target --exclude=./.git src | tar -x -C $(FAULT_TREE); \
		patch -d $(FAULT_TREE) -p1 --quiet < tests/faults/$$fault.patch || exit 1; \
		(cd $(FAULT_TREE) && $(FAULT_CARGO) test --release --locked --test $$file --no-run --quiet) || { echo "fault $$fault: the copy does not build"; exit 1; }; \
		(cd $(FAULT_TREE) && $(FAULT_CARGO) test --release --locked --test $$file $$test) > build/faults/$$fault.log 2>&1; \
		if grep -q "$$test ... FAILED" build/faults/$$fault.log; then \
			echo "fault $$fault: caught by $$test"; \
		else \
			echo "fault $$fault: missed (build/faults/$$fault.log)"; exit 1; \
		fi; \
	done
