hairlineladder settling after long code steps
.include ../blocks/hairlineladder.sp
.include hll_load.sp
.include hll_fixture.sp
.include ../build/stimulus/settle.sp

.save v(clk) v(outp) v(outn) v(sp) v(sn) v(phi) v(phib) v(xdut.pen15)
* a 100 ps step ceiling costs 0.006 mV of settling error against 10 ps, at a third of the run time
.tran 10p {tstop} 0 100p

* switch-on delay of the first full-scale step up
.meas tran clk_edge when v(clk)='vdd/2' rise=1 td=t_full_scale
.meas tran gate_on when v(xdut.pen15)='0.9*vdd' rise=1 td=t_full_scale
.meas tran t_on_ns param='(gate_on - clk_edge)*1e9'

.control
run
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(clk) v(outp) v(outn) v(sp) v(sn) v(phi) v(phib)
.endc
.end
