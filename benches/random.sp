hairlineladder random codes
.include ../blocks/hairlineladder.sp
.include hll_load.sp
.include hll_fixture.sp
.include ../build/stimulus/random.sp

.save v(clk) v(outp) v(outn) v(sp) v(sn) v(xloadp.gate) v(xloadn.gate) v(vdda_src) v(window_from) v(window_to) i(vvdda) i(vvddd) i(vvrefh) i(vvmid)
* KLU solves this deck about 20 % faster than the default solver, with the same figures
.options klu
.tran 10p {tstop} 0 100p

.control
run
set wr_singlescale
set wr_vecnames
wrdata random.dat v(clk) v(outp) v(outn) v(sp) v(sn) v(xloadp.gate) v(xloadn.gate)

* reference and midscale currents are drawn from vdd by the chip's buffers
* vrefl only sinks the string current that vrefh delivers, so it is not counted again
let from = v(window_from)[0]
let to = v(window_to)[0]
meas tran ivdda avg i(vvdda) from=$&from to=$&to
meas tran ivddd avg i(vvddd) from=$&from to=$&to
meas tran ivrefh avg i(vvrefh) from=$&from to=$&to
meas tran ivmid avg i(vvmid) from=$&from to=$&to
let supply = v(vdda_src)[0]
let p_mw = supply*(abs(ivdda) + abs(ivddd) + abs(ivrefh) + abs(ivmid))*1e3
echo "p_mw = $&p_mw"
.endc
.end
