hairlineladder wake-up after power-down
.include ../blocks/hairlineladder.sp
.include hll_load.sp
.include hll_fixture.sp
.include ../build/stimulus/wake.sp
.include empty_boot.sp

.save v(clk) v(outp) v(outn) v(sp) v(sn) v(xloadp.gate) v(xloadn.gate) v(pd) v(ready)
* KLU solves this deck about 20 % faster than the default solver, with the same figures
.options klu
.tran 10p {tstop} 0 100p

.control
run
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(clk) v(outp) v(outn) v(sp) v(sn) v(xloadp.gate) v(xloadn.gate) v(pd) v(ready)
.endc
.end
