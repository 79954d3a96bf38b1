hairlineladder settling after long code steps
.include ../blocks/hairlineladder.sp
.include hll_load.sp
.include hll_fixture.sp
.include ../build/stimulus/settle.sp

.save v(clk) v(xdut.sel15) v(outp) v(outn) v(sp) v(sn) v(xloadp.gate) v(xloadn.gate) v(xdut.xanalog.pen15) v(xdut.xanalog.pboost13) v(xdut.xanalog.t13) v(vbench) v(full_scale_from) v(boosted_from)
* a 100 ps step ceiling costs 0.006 mV of settling error against 10 ps, at a third of the run time
* KLU solves this deck about 20 % faster than the default solver, with the same figures
.options klu
.tran 10p {tstop} 0 100p

vfull full_scale_from 0 {t_full_scale}
vboosted boosted_from 0 {t_boosted}

.control
run
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(clk) v(outp) v(outn) v(sp) v(sn) v(xloadp.gate) v(xloadn.gate)

* switch-on delay, the slower of a plain switch (first full-scale step up, code 15) and a
* bootstrapped one (code 0 to 13), each to 90 % of its final gate drive
* a bootstrapped gate rides on its tap, which sags while the step draws current through the string,
* so its drive above the tap is timed rather than its voltage
let half = v(vbench)[0]/2
let from = v(full_scale_from)[0]
let high = 0.9*v(vbench)[0]
meas tran clk_edge when v(clk)=$&half rise=1 td=$&from
meas tran gate_on when v(xdut.xanalog.pen15)=$&high rise=1 td=$&from
let t_plain_ns = (gate_on - clk_edge)*1e9
* clk pin to the select line, beside the flow's static timing of the same path
meas tran sel_on when v(xdut.sel15)=$&half rise=1 td=$&from
let t_sel_ns = (sel_on - clk_edge)*1e9
let from = v(boosted_from)[0]
meas tran clk_boosted when v(clk)=$&half rise=1 td=$&from
let settled = clk_boosted + 3.9n
let drive = v(xdut.xanalog.pboost13) - v(xdut.xanalog.t13)
* drive reached at the top bootstrapped tap, printed as drive_top_v
meas tran drive_top_v find drive at=$&settled
let high = 0.9*drive_top_v
meas tran boost_on when drive=$&high rise=1 td=$&from
let t_boosted_ns = (boost_on - clk_boosted)*1e9
let t_on_ns = t_plain_ns
if t_boosted_ns > t_plain_ns
  let t_on_ns = t_boosted_ns
end
echo "t_sel_ns = $&t_sel_ns"
echo "t_plain_ns = $&t_plain_ns"
echo "t_boosted_ns = $&t_boosted_ns"
echo "t_on_ns = $&t_on_ns"
.endc
.end
