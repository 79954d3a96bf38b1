hairlineladder settling after long code steps
.include ../blocks/hairlineladder.sp
.include hll_load.sp
.include hll_fixture.sp
.include ../build/stimulus/settle.sp

.save v(clk) v(outp) v(outn) v(sp) v(sn) v(phi) v(phib) v(xdut.pen15)
.tran 10p {tstop}

* switch-on delay of the first 0 to 15 step, at edge 15
.meas tran clk_edge when v(clk)='vdd/2' rise=16
.meas tran gate_on when v(xdut.pen15)='0.9*vdd' rise=1
.meas tran t_on_ns param='(gate_on - clk_edge)*1e9'

.control
run
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(clk) v(outp) v(outn) v(sp) v(sn) v(phi) v(phib)
.endc
.end
