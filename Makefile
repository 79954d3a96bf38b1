.PHONY: all logic stimulus logic-test test tt review clean

BENCHES = settle levels random wake pd noise ron bbm

all: logic stimulus

# logic: synthesised control logic as a SPICE netlist of kit cells
logic: build/logic/hll_ctrl.sp

build/logic/hll_ctrl.json: rtl/hll_ctrl.sv flow/synth.tcl
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -c flow/synth.tcl

build/logic/hll_ctrl.sp: build/logic/hll_ctrl.json tools/netlist_spice.py
	python3 tools/netlist_spice.py build/logic/hll_ctrl.json $@

# bench stimulus and code lists
stimulus: build/stimulus/settle.sp

build/stimulus/settle.sp: tools/stimulus.py
	python3 tools/stimulus.py build/stimulus

# Icarus benches on the RTL and on the synthesised netlist
logic-test: logic
	tests/logic/run.sh

test: logic-test
	python3 -m pytest -q tests

# every bench once at the typical corner
tt: all
	for bench in $(BENCHES); do signoff sim signoff/hairlineladder.toml $$bench --corner tt || exit 1; done

clean:
	rm -rf build

# design-review runs, recorded in doc/design_review.rst
REVIEW = signoff sim tests/cases/review/review.toml

build/review/noise_all_low.sp: benches/noise.sp
	mkdir -p build/review
	sed -e 's/^vsel8 sel8 0 {vdd}$$/vsel8 sel8 0 0/' -e 's|^\.include \.\./blocks/|.include ../../blocks/|' \
	    -e 's|^\.include hll_load.sp|.include ../../benches/hll_load.sp|' $< > $@
	grep -q '^vsel8 sel8 0 0$$' $@

review: all build/review/noise_all_low.sp
	! $(REVIEW) noise_all_low --corner tt > build/review/noise_all_low.txt 2>&1
	grep -q 'gate node .* sits' build/review/noise_all_low.txt
	$(REVIEW) runt --corner tt
	$(REVIEW) pd_shift --corner tt
	$(REVIEW) pd_shift --corner ff_hot
