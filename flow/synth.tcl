yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/logic
set dont_use {*probe* *lpflow* *dlygate* *dlymetal* *clkdlybuf*}

file mkdir $out

# abc constraints, sel lines drive two gate drivers plus wiring
set constr [open $out/abc.constr w]
puts $constr "set_driving_cell sky130_fd_sc_hd__buf_2"
puts $constr "set_load 0.015"
close $constr

read_liberty -lib $lib
read_verilog -sv rtl/hll_ctrl.sv
hierarchy -check -top hll_ctrl
synth -top hll_ctrl -flatten

# flops, then logic
set excluded {}
foreach pattern $dont_use { lappend excluded -dont_use $pattern }
dfflibmap -liberty $lib {*}$excluded
abc -liberty $lib -D 400 -constr $out/abc.constr {*}$excluded
opt_clean -purge

# select flops
# dfrtp_1, whose output falls about as soon as it rises: the falling output of dfrtp_4 lagged its rising one
# by 0.22 ns at ss_cold with the kit's cells as drawn, so the old switch opened after the new one closed
select -set select_flops w:sel %ci1 t:sky130_fd_sc_hd__dfrtp_1 %i
select -assert-count 16 @select_flops

setundef -zero
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

check -assert
stat -liberty $lib
write_verilog -noattr -noexpr $out/hll_ctrl.v
