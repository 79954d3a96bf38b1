hairlineladder output noise at code 8
.include ../blocks/hll_core.sp
.include ../blocks/hll_bbm.sp
.include hll_load.sp

* supplies and references
vvdda vdda 0 {vdd}
vbench vbench 0 {vdd}
vvrefh vrefh_src 0 1.4 ac 1
rvrefh vrefh_src vrefh 20
vvrefl vrefl_src 0 0.4
rvrefl vrefl_src vrefl 20
vvmid vmid_src 0 0.9
rvmid vmid_src vmid 200

* registered code-8 word on the driver inputs
* no flop has a defined state at an operating point, so the word is tied here
vsel8 sel8 0 {vdd}
vstring str_en 0 {vdd}

xdrivep0 0 pen0 penb0 vdda 0 hll_bbm
xdrivep1 0 pen1 penb1 vdda 0 hll_bbm
xdrivep2 0 pen2 penb2 vdda 0 hll_bbm
xdrivep3 0 pen3 penb3 vdda 0 hll_bbm
xdrivep4 0 pen4 penb4 vdda 0 hll_bbm
xdrivep5 0 pen5 penb5 vdda 0 hll_bbm
xdrivep6 0 pen6 penb6 vdda 0 hll_bbm
xdrivep7 0 pen7 penb7 vdda 0 hll_bbm
xdrivep8 sel8 pen8 penb8 vdda 0 hll_bbm
xdrivep9 0 pen9 penb9 vdda 0 hll_bbm
xdrivep10 0 pen10 penb10 vdda 0 hll_bbm
xdrivep11 0 pen11 penb11 vdda 0 hll_bbm
xdrivep12 0 pen12 penb12 vdda 0 hll_bbm
xdrivep13 0 pen13 penb13 vdda 0 hll_bbm
xdrivep14 0 pen14 penb14 vdda 0 hll_bbm
xdrivep15 0 pen15 penb15 vdda 0 hll_bbm
xdriven0 0 nen0 nenb0 vdda 0 hll_bbm
xdriven1 0 nen1 nenb1 vdda 0 hll_bbm
xdriven2 0 nen2 nenb2 vdda 0 hll_bbm
xdriven3 0 nen3 nenb3 vdda 0 hll_bbm
xdriven4 0 nen4 nenb4 vdda 0 hll_bbm
xdriven5 0 nen5 nenb5 vdda 0 hll_bbm
xdriven6 0 nen6 nenb6 vdda 0 hll_bbm
xdriven7 0 nen7 nenb7 vdda 0 hll_bbm
xdriven8 sel8 nen8 nenb8 vdda 0 hll_bbm
xdriven9 0 nen9 nenb9 vdda 0 hll_bbm
xdriven10 0 nen10 nenb10 vdda 0 hll_bbm
xdriven11 0 nen11 nenb11 vdda 0 hll_bbm
xdriven12 0 nen12 nenb12 vdda 0 hll_bbm
xdriven13 0 nen13 nenb13 vdda 0 hll_bbm
xdriven14 0 nen14 nenb14 vdda 0 hll_bbm
xdriven15 0 nen15 nenb15 vdda 0 hll_bbm
xdriveclamp 0 cen cenb vdda 0 hll_bbm

xcore vrefh vrefl vmid outp outn str_en pen0 pen1 pen2 pen3 pen4 pen5 pen6 pen7 pen8 pen9 pen10 pen11 pen12 pen13 pen14 pen15 penb0 penb1 penb2 penb3 penb4 penb5 penb6 penb7 penb8 penb9 penb10 penb11 penb12 penb13 penb14 penb15 nen0 nen1 nen2 nen3 nen4 nen5 nen6 nen7 nen8 nen9 nen10 nen11 nen12 nen13 nen14 nen15 nenb0 nenb1 nenb2 nenb3 nenb4 nenb5 nenb6 nenb7 nenb8 nenb9 nenb10 nenb11 nenb12 nenb13 nenb14 nenb15 cen cenb vdda 0 hll_core

* loads with the sampling switches closed
xloadp outp sp vbench 0 vbench 0 hll_load
xloadn outn sn vbench 0 vbench 0 hll_load

.control
op
echo "pen0_lo $&v(pen0)" > noise.op
echo "penb0_hi $&v(penb0)" >> noise.op
echo "nen0_lo $&v(nen0)" >> noise.op
echo "nenb0_hi $&v(nenb0)" >> noise.op
echo "pen1_lo $&v(pen1)" >> noise.op
echo "penb1_hi $&v(penb1)" >> noise.op
echo "nen1_lo $&v(nen1)" >> noise.op
echo "nenb1_hi $&v(nenb1)" >> noise.op
echo "pen2_lo $&v(pen2)" >> noise.op
echo "penb2_hi $&v(penb2)" >> noise.op
echo "nen2_lo $&v(nen2)" >> noise.op
echo "nenb2_hi $&v(nenb2)" >> noise.op
echo "pen3_lo $&v(pen3)" >> noise.op
echo "penb3_hi $&v(penb3)" >> noise.op
echo "nen3_lo $&v(nen3)" >> noise.op
echo "nenb3_hi $&v(nenb3)" >> noise.op
echo "pen4_lo $&v(pen4)" >> noise.op
echo "penb4_hi $&v(penb4)" >> noise.op
echo "nen4_lo $&v(nen4)" >> noise.op
echo "nenb4_hi $&v(nenb4)" >> noise.op
echo "pen5_lo $&v(pen5)" >> noise.op
echo "penb5_hi $&v(penb5)" >> noise.op
echo "nen5_lo $&v(nen5)" >> noise.op
echo "nenb5_hi $&v(nenb5)" >> noise.op
echo "pen6_lo $&v(pen6)" >> noise.op
echo "penb6_hi $&v(penb6)" >> noise.op
echo "nen6_lo $&v(nen6)" >> noise.op
echo "nenb6_hi $&v(nenb6)" >> noise.op
echo "pen7_lo $&v(pen7)" >> noise.op
echo "penb7_hi $&v(penb7)" >> noise.op
echo "nen7_lo $&v(nen7)" >> noise.op
echo "nenb7_hi $&v(nenb7)" >> noise.op
echo "pen8_hi $&v(pen8)" >> noise.op
echo "penb8_lo $&v(penb8)" >> noise.op
echo "nen8_hi $&v(nen8)" >> noise.op
echo "nenb8_lo $&v(nenb8)" >> noise.op
echo "pen9_lo $&v(pen9)" >> noise.op
echo "penb9_hi $&v(penb9)" >> noise.op
echo "nen9_lo $&v(nen9)" >> noise.op
echo "nenb9_hi $&v(nenb9)" >> noise.op
echo "pen10_lo $&v(pen10)" >> noise.op
echo "penb10_hi $&v(penb10)" >> noise.op
echo "nen10_lo $&v(nen10)" >> noise.op
echo "nenb10_hi $&v(nenb10)" >> noise.op
echo "pen11_lo $&v(pen11)" >> noise.op
echo "penb11_hi $&v(penb11)" >> noise.op
echo "nen11_lo $&v(nen11)" >> noise.op
echo "nenb11_hi $&v(nenb11)" >> noise.op
echo "pen12_lo $&v(pen12)" >> noise.op
echo "penb12_hi $&v(penb12)" >> noise.op
echo "nen12_lo $&v(nen12)" >> noise.op
echo "nenb12_hi $&v(nenb12)" >> noise.op
echo "pen13_lo $&v(pen13)" >> noise.op
echo "penb13_hi $&v(penb13)" >> noise.op
echo "nen13_lo $&v(nen13)" >> noise.op
echo "nenb13_hi $&v(nenb13)" >> noise.op
echo "pen14_lo $&v(pen14)" >> noise.op
echo "penb14_hi $&v(penb14)" >> noise.op
echo "nen14_lo $&v(nen14)" >> noise.op
echo "nenb14_hi $&v(nenb14)" >> noise.op
echo "pen15_lo $&v(pen15)" >> noise.op
echo "penb15_hi $&v(penb15)" >> noise.op
echo "nen15_lo $&v(nen15)" >> noise.op
echo "nenb15_hi $&v(nenb15)" >> noise.op
echo "cen_lo $&v(cen)" >> noise.op
echo "cenb_hi $&v(cenb)" >> noise.op
echo "vdd $&v(vdda)" >> noise.op
echo "outp $&v(outp)" >> noise.op
echo "outn $&v(outn)" >> noise.op

noise v(sp,sn) vvrefh dec 20 1k 10g
setplot noise2
echo "$&onoise_total" > noise.total
.endc
.end
