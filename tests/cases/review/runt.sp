hairlineladder runt power-down pulse while a code is selected
.include ../../../blocks/hairlineladder.sp
.include ../../../benches/hll_load.sp
.include ../../../benches/hll_fixture.sp
.include ../../../build/stimulus/runt.sp

.save v(pd) v(ready) v(outp) v(outn) v(window_from) v(window_to) i(vvmid)
.tran 20p {tstop} 0 100p

* ready must fall at the pulse and rise again only after a full wake-up
.meas tran ready_fall when v(ready)='vdd/2' fall=1 td=t_runt
.meas tran ready_back when v(ready)='vdd/2' rise=1 td=t_runt
.meas tran ready_low_ns param='(ready_back - ready_fall)*1e9'

.control
run
let from = v(window_from)[0]
let to = v(window_to)[0]
meas tran ivmid avg i(vvmid) from=$&from to=$&to
meas tran ivmid_peak max i(vvmid) from=$&from to=$&to
let ivmid_ua = abs(ivmid)*1e6
let ivmid_peak_ua = abs(ivmid_peak)*1e6
echo "ivmid_ua = $&ivmid_ua"
echo "ivmid_peak_ua = $&ivmid_peak_ua"
.endc
.end
