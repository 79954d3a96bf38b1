hairlineladder switch on-resistance at every code
.include ../blocks/hll_bank_p.sp
.include ../blocks/hll_bank_n.sp

.param code = 0
.param dv = 0

* string taps, 0.4 v plus 62.5 mv a tap
vt0 t0 0 0.4
vt1 t1 0 0.4625
vt2 t2 0 0.525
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
vt15 t15 0 1.3375
vt16 t16 0 1.4
vvdda vdda 0 {vdd}

* gates of the selected code at the rails, every other switch off
ven0 en0 0 {vdd*(1 - min(abs(code - 0), 1))}
ven1 en1 0 {vdd*(1 - min(abs(code - 1), 1))}
ven2 en2 0 {vdd*(1 - min(abs(code - 2), 1))}
ven3 en3 0 {vdd*(1 - min(abs(code - 3), 1))}
ven4 en4 0 {vdd*(1 - min(abs(code - 4), 1))}
ven5 en5 0 {vdd*(1 - min(abs(code - 5), 1))}
ven6 en6 0 {vdd*(1 - min(abs(code - 6), 1))}
ven7 en7 0 {vdd*(1 - min(abs(code - 7), 1))}
ven8 en8 0 {vdd*(1 - min(abs(code - 8), 1))}
ven9 en9 0 {vdd*(1 - min(abs(code - 9), 1))}
ven10 en10 0 {vdd*(1 - min(abs(code - 10), 1))}
ven11 en11 0 {vdd*(1 - min(abs(code - 11), 1))}
ven12 en12 0 {vdd*(1 - min(abs(code - 12), 1))}
ven13 en13 0 {vdd*(1 - min(abs(code - 13), 1))}
ven14 en14 0 {vdd*(1 - min(abs(code - 14), 1))}
ven15 en15 0 {vdd*(1 - min(abs(code - 15), 1))}
venb0 enb0 0 {vdd*min(abs(code - 0), 1)}
venb1 enb1 0 {vdd*min(abs(code - 1), 1)}
venb2 enb2 0 {vdd*min(abs(code - 2), 1)}
venb3 enb3 0 {vdd*min(abs(code - 3), 1)}
venb4 enb4 0 {vdd*min(abs(code - 4), 1)}
venb5 enb5 0 {vdd*min(abs(code - 5), 1)}
venb6 enb6 0 {vdd*min(abs(code - 6), 1)}
venb7 enb7 0 {vdd*min(abs(code - 7), 1)}
venb8 enb8 0 {vdd*min(abs(code - 8), 1)}
venb9 enb9 0 {vdd*min(abs(code - 9), 1)}
venb10 enb10 0 {vdd*min(abs(code - 10), 1)}
venb11 enb11 0 {vdd*min(abs(code - 11), 1)}
venb12 enb12 0 {vdd*min(abs(code - 12), 1)}
venb13 enb13 0 {vdd*min(abs(code - 13), 1)}
venb14 enb14 0 {vdd*min(abs(code - 14), 1)}
venb15 enb15 0 {vdd*min(abs(code - 15), 1)}

* both banks share the gate lines, as the drivers of one code switch together
xbankp t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 outp en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 enb8 enb9 enb10 enb11 enb12 enb13 enb14 enb15 vdda 0 hll_bank_p
xbankn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 outn en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 enb8 enb9 enb10 enb11 enb12 enb13 enb14 enb15 vdda 0 hll_bank_n

* outputs held at the selected tap, moved by dv to read the slope
voutp outp 0 {0.4 + code*0.0625 + dv}
voutn outn 0 {1.4 - code*0.0625 + dv}

.control
* two operating points 1 mv apart at each code, so the off switches' leakage cancels
let ronp = vector(16)
let ronn = vector(16)
let first = vector(2)
let k = 0
while k < 16
  alterparam code = $&k
  alterparam dv = 0.5m
  reset
  op
  let first[0] = i(voutp)
  let first[1] = i(voutn)
  alterparam dv = -0.5m
  reset
  op
  let ronp[k] = 1m/(i(voutp) - first[0])
  let ronn[k] = 1m/(i(voutn) - first[1])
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
