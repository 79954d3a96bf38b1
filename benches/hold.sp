hairlineladder held code
.include ../blocks/hairlineladder.sp
.include hll_load.sp
.include hll_fixture.sp
.include ../build/stimulus/hold.sp

.save v(clk) v(outp) v(outn) v(sp) v(sn) v(xloadp.gate) v(xloadn.gate) v(vdda) v(xdut.keepp)
.save v(xdut.xanalog.pboost9) v(xdut.xanalog.t9) v(xdut.xanalog.pen9) v(xdut.xanalog.xbootp9.top)
.save v(xdut.xanalog.nboost9) v(xdut.xanalog.t7) v(xdut.xanalog.nen9) v(xdut.xanalog.xbootn9.top)
* KLU solves this deck about 20 % faster than the default solver, with the same figures
.options klu
.tran 10p {tstop} 0 100p

.control
run

* both selected switches, code 9 on taps t9 (p) and t7 (n): boosted drive, en and boost capacitor top plate
let drivep = v(xdut.xanalog.pboost9) - v(xdut.xanalog.t9)
let driven = v(xdut.xanalog.nboost9) - v(xdut.xanalog.t7)
let enp = v(xdut.xanalog.pen9)
let enn = v(xdut.xanalog.nen9)
let topp = v(xdut.xanalog.xbootp9.top)
let topn = v(xdut.xanalog.xbootn9.top)
set wr_singlescale
set wr_vecnames
wrdata hold.dat v(clk) v(outp) v(outn) v(sp) v(sn) v(xloadp.gate) v(xloadn.gate) drivep driven
+ v(vdda) enp enn topp topn v(xdut.keepp)
.endc
.end
