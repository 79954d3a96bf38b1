hairlineladder model against transistors, code sequence
.include ../blocks/hairlineladder.sp
.include hll_load.sp
.include hll_fixture.sp
.include ../build/stimulus/model.sp

.save v(clk) v(outp) v(outn) v(sp) v(sn) v(xloadp.gate) v(xloadn.gate)
* KLU solves this deck about 20 % faster than the default solver, with the same figures
.options klu
* the time step is bounded at 20 ps: at 100 ps the outputs 3.0 ns after the step from 0 to 14 came out
* 1.5 mV apart from those of a 20 ps run at ss_cold, and the model bench compares at 3.0 ns
.tran 10p {tstop} 0 20p

.control
run
set wr_singlescale
set wr_vecnames
wrdata model.dat v(clk) v(outp) v(outn) v(sp) v(sn) v(xloadp.gate) v(xloadn.gate)
.endc
.end
