# The sample at the kit's slow and fast corners, outside CI: characterised twice (res and cap
# nominal, then at the keys of signoff/process_rescap.toml), measured against the kit's tables
# by the two study runs, and signed off with signoff/process.toml, which writes only the
# corners that met the median

PROCESS_CORNERS = ss_100C_1v60,ff_n40C_1v95
# signoff/process.toml judges the typical corner beside them
PROCESS_WRITTEN = tt_025C_1v80,$(PROCESS_CORNERS)

.PHONY: process

# A study run fails where a median misses, which is its finding, so only an
# unreadable configuration (exit 2) or a missing report stops the target there.
process: build
	signoff extract signoff/process.toml
	$(PUFADE) characterize --corners $(PROCESS_WRITTEN)
	$(PUFADE) characterize --corners ss_100C_1v60 --rescap high --out build/lib_rescap
	$(PUFADE) characterize --corners ff_n40C_1v95 --rescap low --out build/lib_rescap
	for study in process_study process_rescap; do \
		signoff run signoff/$$study.toml > build/signoff-$$study.txt; status=$$?; \
		tail -n 1 build/signoff-$$study.txt; \
		[ $$status -le 1 ] || exit 1; \
	done
	signoff run signoff/process.toml > build/signoff-process.txt; status=$$?; \
	cat build/signoff-process.txt; \
	$(PUFADE) process-report --verdict build/signoff-process.txt || exit 1; \
	exit $$status
