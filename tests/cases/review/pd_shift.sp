hairlineladder power-down current, window half a period later
.include ../../../blocks/hairlineladder.sp
.include ../../../benches/hll_load.sp
.include ../../../benches/hll_fixture.sp
.include ../../../build/stimulus/pd_shift.sp

.save v(outp) v(outn) v(vmid) v(window_from) v(window_to) i(vvdda) i(vvddd) i(vvrefh) i(vvrefl) i(vvmid)
.tran 20p {tstop} 0 100p

.control
run
let from = v(window_from)[0]
let to = v(window_to)[0]
meas tran ivdda avg i(vvdda) from=$&from to=$&to
meas tran ivddd avg i(vvddd) from=$&from to=$&to
meas tran ivrefh avg i(vvrefh) from=$&from to=$&to
meas tran ivrefl avg i(vvrefl) from=$&from to=$&to
meas tran ivmid avg i(vvmid) from=$&from to=$&to
let i_na = (abs(ivdda) + abs(ivrefh) + abs(ivrefl) + abs(ivmid))*1e9
let ireg_na = abs(ivddd)*1e9
echo "i_na = $&i_na"
echo "ireg_na = $&ireg_na"
.endc
.end
