PROJECT := $(abspath $(dir $(DESIGN_CONFIG))/..)
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = hll_ctrl
export PLATFORM = sky130hd

# the netlist of flow/synth.tcl, which the Icarus benches also run
export VERILOG_FILES = $(PROJECT)/rtl/hll_ctrl.sv
export SYNTH_NETLIST_FILES = $(PROJECT)/build/logic/hll_ctrl.v
export SDC_FILE = $(PROJECT)/flow/constraint.sdc

# the specification's slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# no delay cells for hold repair, as in synthesis
# with two dlygate4sd3_1 of the first routed netlist the register leaked 37 nA in power-down at ss_cold,
# against 1.1 nA with buf_1 in their place
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate* sky130_fd_sc_hd__dlymetal* sky130_fd_sc_hd__clkdlybuf*

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5

# the select lines go straight from their flops to the analog drivers
export DONT_BUFFER_PORTS = 1

export OR_SEED = 1
export SKIP_REPORT_METRICS = 1

export PRE_CTS_TCL = $(PROJECT)/flow/clock_root.tcl
