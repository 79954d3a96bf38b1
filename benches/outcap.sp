hairlineladder capacitance on each output pin, load excluded
.include ../blocks/hll_analog.sp

* supplies and references
vvdda vdda 0 {vdd}
vvrefh vrefh 0 1.4
vvrefl vrefl 0 0.4
vvmid vmid 0 0.9
vstring str_en 0 {vdd}

* every switch and clamp open, each output held at mid-rail with a small signal on it
voutp outp 0 dc 0.9 ac 1
voutn outn 0 dc 0.9 ac 1
xanalog 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdda vdda str_en outp outn vrefh vrefl vmid vdda 0 hll_analog

.control
ac lin 1 100meg 100meg
let cap_p_ff = abs(imag(i(voutp)))/(2*pi*100e6)*1e15
let cap_n_ff = abs(imag(i(voutn)))/(2*pi*100e6)*1e15
let cap_ff = cap_p_ff
if cap_n_ff > cap_p_ff
  let cap_ff = cap_n_ff
end
echo "cap_p_ff = $&cap_p_ff"
echo "cap_n_ff = $&cap_n_ff"
echo "cap_ff = $&cap_ff"
.endc
.end
