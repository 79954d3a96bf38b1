hairlineladder switch on-resistance at every code
.include ../blocks/hll_core.sp
.include ../blocks/hll_boot.sp

.param code = 0

* string taps, 0.4 v plus 62.5 mv a tap, each forced from outside: t3 to t14 and vrefh on the core's
* ports, the others on its inner nets; the string's foot is open, so no tap draws current from another
vt0 xcore.t0 0 0.4
vt1 xcore.t1 0 0.4625
vt2 xcore.t2 0 0.525
vt3 t3 0 0.5875
vt4 t4 0 0.65
vt5 t5 0 0.7125
vt6 t6 0 0.775
vt7 t7 0 0.8375
vt8 t8 0 0.9
vt9 t9 0 0.9625
vt10 t10 0 1.025
vt11 t11 0 1.0875
vt12 t12 0 1.15
vt13 t13 0 1.2125
vt14 t14 0 1.275
vt15 xcore.t15 0 1.3375
vt16 t16 0 1.4
vvdda vdda 0 {vdd}

* gates of the selected code at the rails, every other switch off
* the selected code turns on at 0.2 ns, so that its hll_boot charges its gate as in the macro
ven0 en0 0 pwl(0 0 0.2n 0 0.3n {vdd*(1 - min(abs(code - 0), 1))})
ven1 en1 0 pwl(0 0 0.2n 0 0.3n {vdd*(1 - min(abs(code - 1), 1))})
ven2 en2 0 pwl(0 0 0.2n 0 0.3n {vdd*(1 - min(abs(code - 2), 1))})
ven3 en3 0 pwl(0 0 0.2n 0 0.3n {vdd*(1 - min(abs(code - 3), 1))})
ven4 en4 0 pwl(0 0 0.2n 0 0.3n {vdd*(1 - min(abs(code - 4), 1))})
ven5 en5 0 pwl(0 0 0.2n 0 0.3n {vdd*(1 - min(abs(code - 5), 1))})
ven6 en6 0 pwl(0 0 0.2n 0 0.3n {vdd*(1 - min(abs(code - 6), 1))})
ven7 en7 0 pwl(0 0 0.2n 0 0.3n {vdd*(1 - min(abs(code - 7), 1))})
ven8 en8 0 pwl(0 0 0.2n 0 0.3n {vdd*(1 - min(abs(code - 8), 1))})
ven9 en9 0 pwl(0 0 0.2n 0 0.3n {vdd*(1 - min(abs(code - 9), 1))})
ven10 en10 0 pwl(0 0 0.2n 0 0.3n {vdd*(1 - min(abs(code - 10), 1))})
ven11 en11 0 pwl(0 0 0.2n 0 0.3n {vdd*(1 - min(abs(code - 11), 1))})
ven12 en12 0 pwl(0 0 0.2n 0 0.3n {vdd*(1 - min(abs(code - 12), 1))})
ven13 en13 0 pwl(0 0 0.2n 0 0.3n {vdd*(1 - min(abs(code - 13), 1))})
ven14 en14 0 pwl(0 0 0.2n 0 0.3n {vdd*(1 - min(abs(code - 14), 1))})
ven15 en15 0 pwl(0 0 0.2n 0 0.3n {vdd*(1 - min(abs(code - 15), 1))})
venb0 enb0 0 pwl(0 {vdd} 0.2n {vdd} 0.3n {vdd*min(abs(code - 0), 1)})
venb1 enb1 0 pwl(0 {vdd} 0.2n {vdd} 0.3n {vdd*min(abs(code - 1), 1)})
venb2 enb2 0 pwl(0 {vdd} 0.2n {vdd} 0.3n {vdd*min(abs(code - 2), 1)})
venb3 enb3 0 pwl(0 {vdd} 0.2n {vdd} 0.3n {vdd*min(abs(code - 3), 1)})
venb4 enb4 0 pwl(0 {vdd} 0.2n {vdd} 0.3n {vdd*min(abs(code - 4), 1)})
venb5 enb5 0 pwl(0 {vdd} 0.2n {vdd} 0.3n {vdd*min(abs(code - 5), 1)})
venb6 enb6 0 pwl(0 {vdd} 0.2n {vdd} 0.3n {vdd*min(abs(code - 6), 1)})
venb7 enb7 0 pwl(0 {vdd} 0.2n {vdd} 0.3n {vdd*min(abs(code - 7), 1)})
venb8 enb8 0 pwl(0 {vdd} 0.2n {vdd} 0.3n {vdd*min(abs(code - 8), 1)})
venb9 enb9 0 pwl(0 {vdd} 0.2n {vdd} 0.3n {vdd*min(abs(code - 9), 1)})
venb10 enb10 0 pwl(0 {vdd} 0.2n {vdd} 0.3n {vdd*min(abs(code - 10), 1)})
venb11 enb11 0 pwl(0 {vdd} 0.2n {vdd} 0.3n {vdd*min(abs(code - 11), 1)})
venb12 enb12 0 pwl(0 {vdd} 0.2n {vdd} 0.3n {vdd*min(abs(code - 12), 1)})
venb13 enb13 0 pwl(0 {vdd} 0.2n {vdd} 0.3n {vdd*min(abs(code - 13), 1)})
venb14 enb14 0 pwl(0 {vdd} 0.2n {vdd} 0.3n {vdd*min(abs(code - 14), 1)})
venb15 enb15 0 pwl(0 {vdd} 0.2n {vdd} 0.3n {vdd*min(abs(code - 15), 1)})

* the core, as drawn when its layout is listed: both banks share the gate lines, as the drivers of one
* code switch together, the string's foot and both clamps are off, and vrefl sits at tap 0
xcore t16 t0x vmid outp outn 0 en0 en1 en2 pboost3 pboost4 pboost5 pboost6 pboost7 pboost8 pboost9 pboost10 pboost11 pboost12 pboost13 pboost14 en15 enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 enb8 enb9 enb10 enb11 enb12 enb13 enb14 enb15 en0 en1 nboost2 nboost3 nboost4 nboost5 nboost6 nboost7 nboost8 nboost9 nboost10 nboost11 nboost12 nboost13 en14 en15 enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 enb8 enb9 enb10 enb11 enb12 enb13 enb14 enb15 0 vdda t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vdda 0 hll_core
vvrefl t0x 0 0.4
vvmid vmid 0 0.9

* bootstrapped gates of taps t3 to t14
xbootp3 en3 enb3 t3 pboost3 vdda 0 hll_boot
xbootp4 en4 enb4 t4 pboost4 vdda 0 hll_boot
xbootp5 en5 enb5 t5 pboost5 vdda 0 hll_boot
xbootp6 en6 enb6 t6 pboost6 vdda 0 hll_boot
xbootp7 en7 enb7 t7 pboost7 vdda 0 hll_boot
xbootp8 en8 enb8 t8 pboost8 vdda 0 hll_boot
xbootp9 en9 enb9 t9 pboost9 vdda 0 hll_boot
xbootp10 en10 enb10 t10 pboost10 vdda 0 hll_boot
xbootp11 en11 enb11 t11 pboost11 vdda 0 hll_boot
xbootp12 en12 enb12 t12 pboost12 vdda 0 hll_boot
xbootp13 en13 enb13 t13 pboost13 vdda 0 hll_boot
xbootp14 en14 enb14 t14 pboost14 vdda 0 hll_boot
xbootn2 en2 enb2 t14 nboost2 vdda 0 hll_boot
xbootn3 en3 enb3 t13 nboost3 vdda 0 hll_boot
xbootn4 en4 enb4 t12 nboost4 vdda 0 hll_boot
xbootn5 en5 enb5 t11 nboost5 vdda 0 hll_boot
xbootn6 en6 enb6 t10 nboost6 vdda 0 hll_boot
xbootn7 en7 enb7 t9 nboost7 vdda 0 hll_boot
xbootn8 en8 enb8 t8 nboost8 vdda 0 hll_boot
xbootn9 en9 enb9 t7 nboost9 vdda 0 hll_boot
xbootn10 en10 enb10 t6 nboost10 vdda 0 hll_boot
xbootn11 en11 enb11 t5 nboost11 vdda 0 hll_boot
xbootn12 en12 enb12 t4 nboost12 vdda 0 hll_boot
xbootn13 en13 enb13 t3 nboost13 vdda 0 hll_boot

* outputs held at the selected tap, 1 mv apart before and after 2 ns to read the slope
voutp outp 0 pwl(0 {0.4 + code*0.0625 + 0.5m} 2n {0.4 + code*0.0625 + 0.5m} 2.05n {0.4 + code*0.0625 - 0.5m})
voutn outn 0 pwl(0 {1.4 - code*0.0625 + 0.5m} 2n {1.4 - code*0.0625 + 0.5m} 2.05n {1.4 - code*0.0625 - 0.5m})

.control
* the current 1 mv apart at each code, so the off switches' leakage cancels
let ronp = vector(16)
let ronn = vector(16)
let k = 0
while k < 16
  alterparam code = $&k
  reset
  tran 10p 3n
  meas tran ip1 find i(voutp) at=1.95n
  meas tran ip2 find i(voutp) at=2.95n
  meas tran in1 find i(voutn) at=1.95n
  meas tran in2 find i(voutn) at=2.95n
  let ronp[k] = 1m/(ip2 - ip1)
  let ronn[k] = 1m/(in2 - in1)
  let rp = ronp[k]
  let rn = ronn[k]
  echo "ron_p{$&k}_ohm = $&rp"
  echo "ron_n{$&k}_ohm = $&rn"
  let k = k + 1
end

* worst at the full-scale ends, P on taps 0 and 15, N on taps 16 and 1
let ends = vector(4)
let ends[0] = ronp[0]
let ends[1] = ronp[15]
let ends[2] = ronn[0]
let ends[3] = ronn[15]
let ron_end = vecmax(ends)
echo "ron_end_ohm = $&ron_end"

* worst over codes 1 to 14
let mid = vector(28)
let k = 1
while k < 15
  let mid[2*k - 2] = ronp[k]
  let mid[2*k - 1] = ronn[k]
  let k = k + 1
end
let ron_mid = vecmax(mid)
echo "ron_mid_ohm = $&ron_mid"
.endc
.end
