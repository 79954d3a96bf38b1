.PHONY: all logic stimulus logic-test test tt review clean

BENCHES = settle levels random wake pd noise ron bbm stress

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
	status=0; for bench in $(BENCHES); do signoff sim signoff/hairlineladder.toml $$bench --corner tt --samples 0 || status=1; done; exit $$status

clean:
	rm -rf build

# design-review runs, recorded in doc/design_review.rst
REVIEW = signoff sim tests/cases/review/review.toml

# copies of the benches in build/review, their includes moved two folders down
REVIEW_PATHS = -e 's|^\.include \.\./blocks/|.include ../../blocks/|' -e 's|^\.include hll_|.include ../../benches/hll_|' \
	-e 's|^\.include \.\./build/|.include ../|'

build/review/noise_all_low.sp: benches/noise.sp
	mkdir -p build/review
	sed -e 's/^vsel8 sel8 0 {vdd}$$/vsel8 sel8 0 0/' $(REVIEW_PATHS) $< > $@
	grep -q '^vsel8 sel8 0 0$$' $@

# the averaging window half a period later
build/review/pd_shift.sp: benches/pd.sp
	mkdir -p build/review
	sed -e 's|^\.include \.\./build/stimulus/pd.sp|.include ../stimulus/pd_shift.sp|' $(REVIEW_PATHS) $< > $@
	grep -q '^.include ../stimulus/pd_shift.sp' $@

# the clamp driver's input tied low in a copy of the macro
build/review/pd_clamp_dead.sp: benches/pd.sp blocks/hairlineladder.sp
	mkdir -p build/review
	sed -e 's/^xdriveclamp clamp /xdriveclamp vss /' -e 's|^\.include hll_|.include ../../blocks/hll_|' \
	    -e 's|^\.include \.\./build/|.include ../|' blocks/hairlineladder.sp > build/review/hairlineladder_clamp_dead.sp
	grep -q '^xdriveclamp vss ' build/review/hairlineladder_clamp_dead.sp
	sed -e 's|^\.include \.\./blocks/hairlineladder.sp|.include hairlineladder_clamp_dead.sp|' $(REVIEW_PATHS) $< > $@
	grep -q '^.include hairlineladder_clamp_dead.sp' $@

review: all build/review/noise_all_low.sp build/review/pd_shift.sp build/review/pd_clamp_dead.sp
	! $(REVIEW) noise_all_low --corner tt > build/review/noise_all_low.txt 2>&1
	grep -q 'gate node .* sits' build/review/noise_all_low.txt
	! $(REVIEW) pd_clamp_dead --corner tt > build/review/pd_clamp_dead.txt 2>&1
	grep -q 'outputs not clamped to vmid' build/signoff/review.sim.pd_clamp_dead/spec/pd_clamp_dead/tt/run.log
	$(REVIEW) runt --corner tt
	$(REVIEW) runt --corner ss_cold
	$(REVIEW) pd_shift --corner tt
	$(REVIEW) pd_shift --corner ff_hot
	$(REVIEW) settle --corner ss_hot
