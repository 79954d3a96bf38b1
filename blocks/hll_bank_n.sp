.subckt hll_bank_n t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 out en0 en1 boost2 boost3 boost4 boost5 boost6 boost7 boost8 boost9 boost10 boost11 boost12 boost13 en14 en15 enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 enb8 enb9 enb10 enb11 enb12 enb13 enb14 enb15 vdda vss

* code k closes the switch on tap 16-k, and each switch is sized for that tap, never mirrored from hll_bank_p
* a device with no overdrive at its tap stays at 0.5 um
* the output is the shared inner diffusion of every multi-finger device
* ad, as, pd and ps from tools/mos_geometry.py

* code 0, tap 1.4 v, full-scale end, pfet for 133 ohm at ss_cold
xn0 out en0 t16 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp0 out enb0 t16 vdda sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* code 1, pfet as wide as code 15's of hll_bank_p on the same tap
* 40 um (197 ohm at ss_cold) made the step from code 15 to 1 the slowest, its outn 6.3 mv short at 3.0 ns
xn1 out en1 t15 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1 out enb1 t15 vdda sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48

* codes 2 to 13, bootstrapped nfet, sized as in hll_bank_p
xn2 out boost2 t14 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp2 out enb2 t14 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn3 out boost3 t13 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp3 out enb3 t13 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn4 out boost4 t12 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp4 out enb4 t12 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn5 out boost5 t11 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp5 out enb5 t11 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn6 out boost6 t10 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp6 out enb6 t10 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn7 out boost7 t9 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp7 out enb7 t9 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn8 out boost8 t8 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp8 out enb8 t8 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn9 out boost9 t7 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp9 out enb9 t7 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn10 out boost10 t6 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp10 out enb10 t6 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn11 out boost11 t5 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp11 out enb11 t5 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn12 out boost12 t4 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp12 out enb12 t4 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn13 out boost13 t3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp13 out enb13 t3 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* code 14, nfet on tap 2, widened as in hll_bank_p
xn14 out en14 t2 vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74
xp14 out enb14 t2 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* code 15, tap 0.46 v, full-scale end, nfet for 130 ohm at ss, 1.62 v, 85 c
xn15 out en15 t1 vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74
xp15 out enb15 t1 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends hll_bank_n
