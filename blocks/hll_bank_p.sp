.subckt hll_bank_p t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 out en0 en1 en2 boost3 boost4 boost5 boost6 boost7 boost8 boost9 boost10 boost11 boost12 boost13 boost14 en15 enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 enb8 enb9 enb10 enb11 enb12 enb13 enb14 enb15 vdda vss

* each switch is sized for its own tap voltage, and a device with no overdrive at its tap stays at 0.5 um
* the output is the shared inner diffusion of every multi-finger device
* ad, as, pd and ps from tools/mos_geometry.py

* code 0, tap 0.4 v, full-scale end, nfet for 135 ohm at ss, 1.62 v, 85 c
xn0 out en0 t0 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xp0 out enb0 t0 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* codes 1 and 2, nfet for about 200 ohm at ss, 1.62 v, 85 c, widened as its overdrive falls
* 14 um on tap 2, which meets the bootstrapped switch on tap 14 in the steps from code 0 to 14 and from 15
* to 2, where 10 um (205 ohm there) left them over 0.25 mv at 4.0 ns
xn1 out en1 t1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xp1 out enb1 t1 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn2 out en2 t2 vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74
xp2 out enb2 t2 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* codes 3 to 14, bootstrapped nfet; taps t3 and t4 too, where a plain nfet wide enough for its
* tap left the steps into codes 3, 4, 12 and 13 slowest at ss, 1.62 v, 85 c once the core was drawn
xn3 out boost3 t3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp3 out enb3 t3 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn4 out boost4 t4 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp4 out enb4 t4 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* codes 5 to 14 as 3 and 4
* the gate sits about 1.38 v above the tap at ss, 1.62 v, 85 c, where 8 um gives 170 ohm at every tap
xn5 out boost5 t5 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp5 out enb5 t5 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn6 out boost6 t6 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp6 out enb6 t6 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn7 out boost7 t7 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp7 out enb7 t7 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn8 out boost8 t8 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp8 out enb8 t8 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn9 out boost9 t9 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp9 out enb9 t9 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn10 out boost10 t10 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp10 out enb10 t10 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn11 out boost11 t11 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp11 out enb11 t11 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn12 out boost12 t12 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp12 out enb12 t12 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn13 out boost13 t13 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp13 out enb13 t13 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tap 14 too, where the 48 um pfet that it had (211 ohm at ss_cold) left the steps from code 0 to 14 and
* from 14 to 2 over 0.25 mv at 4.0 ns at ss_cold once the kit cells were simulated as drawn
xn14 out boost14 t14 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp14 out enb14 t14 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* code 15, tap 1.34 v, full-scale end, pfet for 130 ohm at ss_cold
xn15 out en15 t15 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp15 out enb15 t15 vdda sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48

.ends hll_bank_p
