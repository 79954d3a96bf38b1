hairlineladder runt power-down pulse while a code is selected
.include ../../../blocks/hairlineladder.sp
.include ../../../benches/hll_load.sp
.include ../../../benches/hll_fixture.sp
.include ../../../build/stimulus/runt.sp

.save v(pd) v(ready) v(outp) v(outn) v(vbench) v(window_from) v(window_to) v(runt_at) i(vvmid)
.tran 20p {tstop} 0 100p

vrunt runt_at 0 {t_runt}

.control
run

* ready must fall at the pulse and rise again only after a full wake-up
let half = v(vbench)[0]/2
let pulse = v(runt_at)[0]
meas tran ready_fall when v(ready)=$&half fall=1 td=$&pulse
meas tran ready_back when v(ready)=$&half rise=1 td=$&pulse
let ready_low_ns = (ready_back - ready_fall)*1e9
echo "ready_low_ns = $&ready_low_ns"

* once the outputs sit on vmid, a tap still selected against the clamp would draw about a milliampere
let from = v(window_from)[0]
let to = v(window_to)[0]
meas tran ivmid avg i(vvmid) from=$&from to=$&to
let ivmid_ua = abs(ivmid)*1e6
echo "ivmid_ua = $&ivmid_ua"
.endc
.end
