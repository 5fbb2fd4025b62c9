# Bench loop on the charge pump's worst drawn dies (HUTIL_DIE_SEED), ss first, then tt and ff.
# Not part of make test: each run costs about as much as a corner of bench loop (its header).
#   make loop-dies                 the dies below, one run at a time
#   make loop-dies LOOP_DIES_JOBS=2   two runs side by side (4 ngspice runs at once)
# A corner's worst dies over seeds 1-8 after calibration (benches/cp_seeds.py standalone at
# each corner on 47b70bd, development runs; written here, not computed): the seed of the largest
# |UP/DN mismatch| at mid-window, then, where another seed has it, that of the largest
# |Icp x R1| error.
#   ss: mismatch seed 1 (-3.23 %), Icp x R1 seed 2 (-8.75 %)
#   tt: mismatch seed 4 (-0.42 %), Icp x R1 seed 7 (-4.96 %)
#   ff: mismatch seed 4 (-0.21 %; seeds 1 and 2 -0.20 and +0.20 %), Icp x R1 seed 2 (+4.93 %)
LOOP_DIES := ss:1 ss:2 tt:4 tt:7 ff:4 ff:2
LOOP_DIES_JOBS ?= 1

.PHONY: loop-dies
loop-dies:
	@printf '%s\n' $(LOOP_DIES) | xargs -P $(LOOP_DIES_JOBS) -I{} bash -c \
	  'c={}; c=$${c%:*}; s={}; s=$${s#*:}; \
	   echo "== bench loop on die $$s at $$c: build/signoff/loop_$${c}_seed$$s"; \
	   HUTIL_DIE_SEED=$$s $(SIGNOFF) sim $(CONFIG) loop --corner $$c --out build/signoff/loop_$${c}_seed$$s'
