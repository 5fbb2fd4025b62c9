# The pump's calibration with the logic and the comparator in the loop on transistors
# (benches/cp_cal_tr.py, benches/cp_cal_tr.sp): the nominal die at tt, ss and ff and drawn die 1
# at ss, three runs at a time, a table of the code the logic holds against its figures. Outside
# make test (not in TEST_PARTS): 9.3 to 13.6 CPU-minutes a die, 43 for the four (datasheet,
# Results, The pump's calibration with the logic in the loop), where bench cp's rule takes 1 to 2
# a corner.
CP_CAL_TR_RUNS ?= tt:nominal ss:nominal ff:nominal ss:1

.PHONY: cp-cal-tr
cp-cal-tr:
	mkdir -p build/cp_cal_tr
	set -o pipefail; $(PYTHON) benches/cp_cal_tr.py --make $(CP_CAL_TR_RUNS) | tee build/cp_cal_tr/table.txt
