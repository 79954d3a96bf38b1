hairlineladder clamp against the bootstrapped switches at power-down entry
.include ../../../blocks/hairlineladder.sp
.include ../../../benches/hll_load.sp
.include ../../../benches/hll_fixture.sp
.include ../../../build/stimulus/pd_boosted.sp

.save v(pd) v(vbench) v(vmid) v(outp) v(outn) v(xdut.xanalog.pboost9) v(xdut.xanalog.t9) v(xdut.xanalog.nboost9) v(xdut.xanalog.t7) v(xdut.xanalog.cen) v(xdut.xanalog.cenb)
.tran 5p {tstop} 0 20p

.control
run
let half = v(vbench)[0]/2
meas tran pd_entry when v(pd)=$&half rise=1

* a switch counts as off once its gate is 0.3 V above its source, below the lvt nfet's threshold at every
* corner, and the clamp as on once either of its devices has 0.3 V of gate drive from vmid
let drivep = v(xdut.xanalog.pboost9) - v(xdut.xanalog.t9)
let driven = v(xdut.xanalog.nboost9) - v(xdut.xanalog.t7)
let clampn = v(xdut.xanalog.cen) - v(vmid)
let clampp = v(vmid) - v(xdut.xanalog.cenb)
meas tran offp when drivep=0.3 fall=1 td=$&pd_entry
meas tran offn when driven=0.3 fall=1 td=$&pd_entry
meas tran onn when clampn=0.3 rise=1 td=$&pd_entry
meas tran onp when clampp=0.3 rise=1 td=$&pd_entry
let off = offp
if offn > offp
  let off = offn
end
let on = onn
if onp < onn
  let on = onp
end
let dead_clamp_ps = (on - off)*1e12
let boost_off_ns = (off - pd_entry)*1e9
let clamp_on_ns = (on - pd_entry)*1e9
echo "boost_off_ns = $&boost_off_ns"
echo "clamp_on_ns = $&clamp_on_ns"
echo "dead_clamp_ps = $&dead_clamp_ps"
.endc
.end
