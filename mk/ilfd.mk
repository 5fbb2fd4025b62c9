# Divider bench beyond CI (included by the Makefile).
#   make ilfd-sweep   bench ilfd at every corner and temperature for each seed of ILFD_SEEDS
#                     (25 mV threshold draws; the bench takes the seed from ILFD_SEED, since
#                     signoff's --seed reaches only rows with samples), one signoff sim a seed,
#                     one run at a time with its two window ends side by side; logs in
#                     build/ilfd_sweep/seedN. Then the table in doc/datasheet.md's divider
#                     section is rewritten from them (benches/ilfd.py table). A failed run is
#                     recorded as failed, and the target fails after writing the table.
#   make ilfd-unit    the bench's measurement tests alone (make unit runs them with the rest)

ILFD_SEEDS ?= 1 2 3 4 5
ILFD_SWEEP ?= build/ilfd_sweep
PYTHON     ?= python3
SIGNOFF    ?= signoff

.PHONY: ilfd-sweep ilfd-unit

ilfd-unit:
	$(PYTHON) -m pytest -q tests/test_ilfd.py

ilfd-sweep:
	@mkdir -p $(ILFD_SWEEP)
	@for s in $(ILFD_SEEDS); do \
	  echo "== ilfd sweep: seed $$s =="; \
	  ILFD_SEED=$$s $(SIGNOFF) sim signoff/hutil.toml ilfd -j 1 --out $(ILFD_SWEEP)/seed$$s \
	    > $(ILFD_SWEEP)/seed$$s.log 2>&1; echo "seed $$s: signoff sim exit $$?"; \
	done
	$(PYTHON) benches/ilfd.py table $(ILFD_SWEEP) --datasheet doc/datasheet.md
