# Tracking divider: the seed sweep beyond CI.

ILFD_SEEDS ?= 1 2 3 4 5
ILFD_SWEEP ?= build/ilfd_sweep
PYTHON     ?= python3
SIGNOFF    ?= signoff

.PHONY: ilfd-sweep ilfd-unit

# the bench's measurement tests alone
ilfd-unit:
	$(PYTHON) -m pytest -q tests/test_ilfd.py

# Bench ilfd at every corner for each seed, then the datasheet's sweep table. The seed goes in
# ILFD_SEED because signoff's --seed reaches only rows with samples.
ilfd-sweep:
	@mkdir -p $(ILFD_SWEEP)
	@for s in $(ILFD_SEEDS); do \
	  echo "== ilfd sweep: seed $$s =="; \
	  ILFD_SEED=$$s $(SIGNOFF) sim signoff/hutil.toml ilfd -j 1 --out $(ILFD_SWEEP)/seed$$s \
	    > $(ILFD_SWEEP)/seed$$s.log 2>&1; echo "seed $$s: signoff sim exit $$?"; \
	done
	$(PYTHON) benches/ilfd.py table $(ILFD_SWEEP) --datasheet doc/datasheet.md
