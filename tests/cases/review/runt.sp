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
let pulse = v(runt_at)[0]
let settled = pulse + 5n
let restarted = pulse + 30n
let later = pulse + 20n

* a pulse that resets the flops must take ready low and keep it low for a full wake-up
meas tran ready_after find v(ready) at=$&settled
meas tran ready_restart find v(ready) at=$&restarted

* shift of the differential output from its level before the pulse
let differential = v(outp) - v(outn)
meas tran before find differential at=$&pulse
meas tran highest max differential from=$&pulse to=$&later
meas tran lowest min differential from=$&pulse to=$&later
let shift_mv = max(abs(highest - before), abs(lowest - before))*1e3
echo "shift_mv = $&shift_mv"

* once the outputs sit on vmid, a tap still selected against the clamp would draw about a milliampere
let from = v(window_from)[0]
let to = v(window_to)[0]
meas tran ivmid avg i(vvmid) from=$&from to=$&to
let ivmid_ua = abs(ivmid)*1e6
echo "ivmid_ua = $&ivmid_ua"
.endc
.end
