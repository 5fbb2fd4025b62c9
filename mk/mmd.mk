# The divider's long record (included by the Makefile; not part of make test).
#   make mmd-full        the whole de Bruijn order B(10, 2) over 7..16 (every ordered pair of
#                        moduli, repeats included) at 2.0 and 5.0 GHz input, at tt, ss and ff,
#                        -40 and 125 C: twelve ngspice runs, MMD_JOBS at a time, in build/mmd_full;
#                        then its table in doc/datasheet.md (failures and missing runs included)
#   make mmd-full-table  the table again from build/mmd_full, without running

MMD_JOBS ?= 2
MMD_FULL := build/mmd_full

.PHONY: mmd-full mmd-full-table
# the table is written whatever the runs gave; the target then fails if any run did
mmd-full:
	$(PYTHON) benches/mmd.py full --folder $(MMD_FULL) --jobs $(MMD_JOBS); status=$$?; \
	$(PYTHON) benches/mmd.py table $(MMD_FULL) --into doc/datasheet.md && exit $$status

mmd-full-table:
	$(PYTHON) benches/mmd.py table $(MMD_FULL) --into doc/datasheet.md
