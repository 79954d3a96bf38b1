hairlineladder held code
.include ../blocks/hairlineladder.sp
.include hll_load.sp
.include hll_fixture.sp
.include ../build/stimulus/hold.sp

.save v(clk) v(outp) v(outn) v(sp) v(sn) v(xloadp.gate) v(xloadn.gate) v(xdut.xanalog.pboost9) v(xdut.xanalog.t9) v(xdut.xanalog.nboost9) v(xdut.xanalog.t7)
* KLU solves this deck about 20 % faster than the default solver, with the same figures
.options klu
.tran 10p {tstop} 0 100p

.control
run

* boosted drive of both selected switches, code 9 on taps t9 (p) and t7 (n)
let drivep = v(xdut.xanalog.pboost9) - v(xdut.xanalog.t9)
let driven = v(xdut.xanalog.nboost9) - v(xdut.xanalog.t7)
set wr_singlescale
set wr_vecnames
wrdata hold.dat v(clk) v(outp) v(outn) v(sp) v(sn) v(xloadp.gate) v(xloadn.gate) drivep driven
.endc
.end
