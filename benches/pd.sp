hairlineladder power-down current
.include ../blocks/hairlineladder.sp
.include hll_load.sp
.include hll_fixture.sp
.include ../build/stimulus/pd.sp

.save v(outp) v(outn) v(vmid) v(window_from) v(window_to) i(vvdda) i(vvddd) i(vvrefh) i(vvrefl) i(vvmid)
* KLU solves this deck about 20 % faster than the default solver, with the same figures
.options klu
* the trapezoidal rule rings on the supply nodes once the macro is still, about 100 uA from step to step
* in vddd at ss_cold, and the window's average keeps a few tenths of a nA of it; gear damps the ringing
.options method=gear
* after the last edge the macro sits still for 200 ns, so the step ceiling is 1 ns
.tran 20p {tstop} 0 1n

.control
run
let from = v(window_from)[0]
let to = v(window_to)[0]
meas tran ivdda avg i(vvdda) from=$&from to=$&to
meas tran ivddd avg i(vvddd) from=$&from to=$&to
meas tran ivrefh avg i(vvrefh) from=$&from to=$&to
meas tran ivrefl avg i(vvrefl) from=$&from to=$&to
meas tran ivmid avg i(vvmid) from=$&from to=$&to
meas tran outp_at find v(outp) at=$&from
meas tran outn_at find v(outn) at=$&from
meas tran vmid_at find v(vmid) at=$&from
let clampp = outp_at - vmid_at
let clampn = outn_at - vmid_at

* both outputs must sit on vmid before the current counts
if abs(clampp) < 5e-3 & abs(clampn) < 5e-3
  let i_na = (abs(ivdda) + abs(ivrefh) + abs(ivrefl) + abs(ivmid))*1e9
  let ireg_na = abs(ivddd)*1e9
  echo "i_na = $&i_na"
  echo "ireg_na = $&ireg_na"
else
  echo "outputs not clamped to vmid"
end
.endc
.end
