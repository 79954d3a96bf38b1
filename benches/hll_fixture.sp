* supplies, each from its own source so that its current can be read
vvdda vdda_src 0 {vdd}
rvdda vdda_src vdda 1
vvddd vddd_src 0 {vdd}
rvddd vddd_src vddd 1
vbench vbench 0 {vdd}

* references from the chip's buffers
vvrefh vrefh_src 0 1.4
rvrefh vrefh_src vrefh 20
vvrefl vrefl_src 0 0.4
rvrefl vrefl_src vrefl 20
vvmid vmid_src 0 0.9
rvmid vmid_src vmid 200

* input buffers
xbufclk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
xbufpd pd_src 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2
xbufcode3 code3_src 0 0 vbench vbench code3 sky130_fd_sc_hd__buf_2
xbufcode2 code2_src 0 0 vbench vbench code2 sky130_fd_sc_hd__buf_2
xbufcode1 code1_src 0 0 vbench vbench code1 sky130_fd_sc_hd__buf_2
xbufcode0 code0_src 0 0 vbench vbench code0 sky130_fd_sc_hd__buf_2
xbufphi phi_src 0 0 vbench vbench phi sky130_fd_sc_hd__buf_2
xbufphib phib_src 0 0 vbench vbench phib sky130_fd_sc_hd__buf_2

* macro, its loads and the ready receiver
xdut clk pd code3 code2 code1 code0 ready outp outn vrefh vrefl vmid vdda vddd 0 hairlineladder
xloadp outp sp phi phib vbench 0 hll_load
xloadn outn sn phi phib vbench 0 hll_load
xbufready ready 0 0 vbench vbench ready_out sky130_fd_sc_hd__buf_2
