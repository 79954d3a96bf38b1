hairlineladder model against transistors, code sequence
.include ../blocks/hairlineladder.sp
.include hll_load.sp
.include hll_fixture.sp
.include ../build/stimulus/model.sp

.save v(clk) v(outp) v(outn) v(sp) v(sn) v(xloadp.gate) v(xloadn.gate)
* KLU solves this deck about 20 % faster than the default solver, with the same figures
.options klu
.tran 10p {tstop} 0 100p

.control
run
set wr_singlescale
set wr_vecnames
wrdata model.dat v(clk) v(outp) v(outn) v(sp) v(sn) v(xloadp.gate) v(xloadn.gate)
.endc
.end
