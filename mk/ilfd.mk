# Tracking divider: the seed sweep beyond CI.

ILFD_SEEDS ?= 1 2 3 4 5
# seeds side by side, each one corner run at a time (two ngspice runs each)
ILFD_PAR   ?= 4
ILFD_SWEEP ?= build/ilfd_sweep
PYTHON     ?= python3
SIGNOFF    ?= signoff

.PHONY: ilfd-sweep ilfd-unit

# the bench's measurement tests alone
ilfd-unit:
	$(PYTHON) -m pytest -q tests/test_ilfd.py

# Bench ilfd at every corner for each seed (ILFD_PAR seeds side by side), then the datasheet's
# sweep table. The seed goes in ILFD_SEED because signoff's --seed reaches only rows with samples.
ilfd-sweep:
	@mkdir -p $(ILFD_SWEEP)
	@printf '%s\n' $(ILFD_SEEDS) | xargs -P $(ILFD_PAR) -I{} sh -c \
	  'ILFD_SEED={} $(SIGNOFF) sim signoff/hutil.toml ilfd -j 1 --out $(ILFD_SWEEP)/seed{} \
	     > $(ILFD_SWEEP)/seed{}.log 2>&1; echo "seed {}: signoff sim exit $$?"'
	$(PYTHON) benches/ilfd.py table $(ILFD_SWEEP) --datasheet doc/datasheet.md
