# The margin sweeps, outside make test.
# Each target writes its table into the datasheet whatever its runs gave (a missing run or figure
# is written as missing), then fails if any run did.

MARGIN_JOBS ?= 8
MARGIN_BASE ?= build/signoff/hutil.sim.{bench}
WIRE2_BENCHES := loop model vco ilfd mmd
# ilfd and mmd only at the crossings of supply and temperature: their passives are the bank's
# and wire loads
CROSSING_BENCHES_ss_cold := vco ilfd mmd model
CROSSING_BENCHES_ff_hot_low := vco ilfd mmd model
CROSSING_BENCHES_ss_rc_low := vco model
CROSSING_BENCHES_ff_rc_high := vco model
CROSSING_AT_ss_cold := --corner ss --at temp=-40
CROSSING_AT_ff_hot_low := --corner ff --at temp=125 --at vdd=0.665
CROSSING_AT_ss_rc_low := --corner ss --at rscale=0.8 --at cscale=0.8
CROSSING_AT_ff_rc_high := --corner ff --at rscale=1.2 --at cscale=1.2
CROSSINGS := ss_cold ff_hot_low ss_rc_low ff_rc_high

.PHONY: wire2 wire2-table crossings crossings-table
# cwire = 0.3 fF at tt, ss and ff, against MARGIN_BASE
wire2:
	mkdir -p build; status=0; \
	$(SIGNOFF) sim $(CONFIG) $(WIRE2_BENCHES) --corner tt,ss,ff --at cwire=3e-16 -j $(MARGIN_JOBS) \
	  --out build/wire2 > build/wire2.log 2>&1 || status=1; \
	$(MAKE) -s wire2-table && exit $$status

wire2-table:
	$(PYTHON) doc/margins.py wire2 '$(MARGIN_BASE)' build/wire2 --into doc/datasheet.md

# the four crossings side by side, CROSSING_JOBS runs each
CROSSING_JOBS ?= 2
crossings:
	mkdir -p build/crossings; rm -f build/crossings/*.failed; \
	$(foreach x,$(CROSSINGS),( $(SIGNOFF) sim $(CONFIG) $(CROSSING_BENCHES_$(x)) $(CROSSING_AT_$(x)) \
	  -j $(CROSSING_JOBS) --out build/crossings/$(x) > build/crossings/$(x).log 2>&1 \
	  || touch build/crossings/$(x).failed ) & ) wait; \
	$(MAKE) -s crossings-table; status=$$?; \
	if ls build/crossings/*.failed > /dev/null 2>&1; then exit 1; fi; exit $$status

crossings-table:
	$(PYTHON) doc/margins.py crossings build/crossings --into doc/datasheet.md
