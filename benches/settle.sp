hairlineladder settling after long code steps
.include ../blocks/hairlineladder.sp
.include hll_load.sp
.include hll_fixture.sp
.include ../build/stimulus/settle.sp

.save v(clk) v(outp) v(outn) v(sp) v(sn) v(phi) v(phib) v(xdut.pen15) v(vbench) v(full_scale_from)
* a 100 ps step ceiling costs 0.006 mV of settling error against 10 ps, at a third of the run time
.tran 10p {tstop} 0 100p

vfull full_scale_from 0 {t_full_scale}

.control
run
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(clk) v(outp) v(outn) v(sp) v(sn) v(phi) v(phib)

* switch-on delay of the first full-scale step up
let from = v(full_scale_from)[0]
let half = v(vbench)[0]/2
let high = 0.9*v(vbench)[0]
meas tran clk_edge when v(clk)=$&half rise=1 td=$&from
meas tran gate_on when v(xdut.pen15)=$&high rise=1 td=$&from
let t_on_ns = (gate_on - clk_edge)*1e9
echo "t_on_ns = $&t_on_ns"
.endc
.end
