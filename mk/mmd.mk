# The MMD's whole modulus order, outside make test.

MMD_JOBS ?= 2
MMD_FULL := build/mmd_full

.PHONY: mmd-full mmd-full-table
# the table is written whatever the runs gave; the target then fails if any run did
mmd-full:
	$(PYTHON) benches/mmd.py full --folder $(MMD_FULL) --jobs $(MMD_JOBS); status=$$?; \
	$(PYTHON) benches/mmd.py table $(MMD_FULL) --into doc/datasheet.md && exit $$status

mmd-full-table:
	$(PYTHON) benches/mmd.py table $(MMD_FULL) --into doc/datasheet.md
