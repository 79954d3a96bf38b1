hairlineladder settling after long code steps
.include ../blocks/hairlineladder.sp
.include hll_load.sp
.include hll_fixture.sp
.include ../build/stimulus/settle.sp

.save v(clk) v(xdut.sel15) v(outp) v(outn) v(sp) v(sn) v(xloadp.gate) v(xloadn.gate) v(xdut.xanalog.pen15) v(xdut.xanalog.pboost14) v(xdut.xanalog.t14) v(vbench) v(full_scale_from) v(boosted_from)
* a 100 ps step ceiling costs 0.006 mV of settling error against 10 ps, at a third of the run time
* KLU solves this deck about 20 % faster than the default solver, with the same figures
.options klu
.tran 10p {tstop} 0 100p

vfull full_scale_from 0 {t_full_scale}
vboosted boosted_from 0 {t_boosted}

.control
* gates of every bank switch and of the clamps, for the dead time at each code change
foreach code 0 1 2 15
  save v(xdut.xanalog.pen$code)
end
foreach code 0 1 14 15
  save v(xdut.xanalog.nen$code)
end
foreach code 3 4 5 6 7 8 9 10 11 12 13 14
  save v(xdut.xanalog.pboost$code) v(xdut.xanalog.t$code)
end
foreach code 2 3 4 5 6 7 8 9 10 11 12 13
  save v(xdut.xanalog.nboost$code)
end
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xdut.xanalog.penb$code) v(xdut.xanalog.nenb$code)
end
save v(xdut.xanalog.cen) v(xdut.xanalog.cenb)
run
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(clk) v(outp) v(outn) v(sp) v(sn) v(xloadp.gate) v(xloadn.gate)

* each switch as its nfet's drive and its pfet's gate, a bootstrapped nfet's drive taken above its tap
set gates = ( v(clk) )
foreach code 0 1 2 15
  let p{$code}_n = v(xdut.xanalog.pen$code)
end
foreach code 0 1 14 15
  let n{$code}_n = v(xdut.xanalog.nen$code)
end
foreach code 3 4 5 6 7 8 9 10 11 12 13 14
  let p{$code}_n = v(xdut.xanalog.pboost$code) - v(xdut.xanalog.t$code)
end
let n2_n = v(xdut.xanalog.nboost2) - v(xdut.xanalog.t14)
let n3_n = v(xdut.xanalog.nboost3) - v(xdut.xanalog.t13)
let n4_n = v(xdut.xanalog.nboost4) - v(xdut.xanalog.t12)
let n5_n = v(xdut.xanalog.nboost5) - v(xdut.xanalog.t11)
let n6_n = v(xdut.xanalog.nboost6) - v(xdut.xanalog.t10)
let n7_n = v(xdut.xanalog.nboost7) - v(xdut.xanalog.t9)
let n8_n = v(xdut.xanalog.nboost8) - v(xdut.xanalog.t8)
let n9_n = v(xdut.xanalog.nboost9) - v(xdut.xanalog.t7)
let n10_n = v(xdut.xanalog.nboost10) - v(xdut.xanalog.t6)
let n11_n = v(xdut.xanalog.nboost11) - v(xdut.xanalog.t5)
let n12_n = v(xdut.xanalog.nboost12) - v(xdut.xanalog.t4)
let n13_n = v(xdut.xanalog.nboost13) - v(xdut.xanalog.t3)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let p{$code}_p = v(xdut.xanalog.penb$code)
  let n{$code}_p = v(xdut.xanalog.nenb$code)
  set gates = ( $gates p{$code}_n p{$code}_p n{$code}_n n{$code}_p )
end
* one driver closes the clamps of both outputs
let pclamp_n = v(xdut.xanalog.cen)
let pclamp_p = v(xdut.xanalog.cenb)
let nclamp_n = v(xdut.xanalog.cen)
let nclamp_p = v(xdut.xanalog.cenb)
wrdata switches.dat $gates pclamp_n pclamp_p nclamp_n nclamp_p

* switch-on delay, the slower of a plain switch (first full-scale step up, code 15) and a
* bootstrapped one (code 0 to 14), each to 90 % of its final gate drive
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
let drive = v(xdut.xanalog.pboost14) - v(xdut.xanalog.t14)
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
