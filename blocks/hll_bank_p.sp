.subckt hll_bank_p t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 out en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 enb8 enb9 enb10 enb11 enb12 enb13 enb14 enb15 vdda vss

* each switch is sized for its own tap voltage, and a device with no overdrive at its tap stays at 0.5 um
* a device on the weak side is kept wider where it speeds a long step into its tap, because the moving output is then its source
* the output is the shared inner diffusion of every multi-finger device
* ad, as, pd and ps from tools/mos_geometry.py

* code 0, tap 0.4 v, full-scale end, nfet alone
xn0 out en0 t0 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xp0 out enb0 t0 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* codes 1 and 2, nfet for 200 ohm at tt
xn1 out en1 t1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xp1 out enb1 t1 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xn2 out en2 t2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xp2 out enb2 t2 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* codes 3 and 4, nfet for 170 ohm at tt, pfet speeds the long fall from code 15
xn3 out en3 t3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp3 out enb3 t3 vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xn4 out en4 t4 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp4 out enb4 t4 vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* codes 5 to 7, nfet widened as its overdrive falls
xn5 out en5 t5 vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xp5 out enb5 t5 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xn6 out en6 t6 vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xp6 out enb6 t6 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xn7 out en7 t7 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xp7 out enb7 t7 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* code 8, tap 0.9 v, nfet carries tt, the pfet adds little
xn8 out en8 t8 vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
xp8 out enb8 t8 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* code 9, tap 0.96 v, both devices near threshold at ss_cold, the pfet made wide as it adds less capacitance
xn9 out en9 t9 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xp9 out enb9 t9 vdda sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22

* code 10, tap 1.03 v, both devices share
xn10 out en10 t10 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xp10 out enb10 t10 vdda sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* codes 11 to 13, pfet for 200 ohm at tt, nfet speeds the long rise from code 0
xn11 out en11 t11 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xp11 out enb11 t11 vdda sky130_fd_pr__pfet_01v8 w=91 l=0.15 nf=14 ad=13.2 as=15.08 pd=95.06 ps=108.64
xn12 out en12 t12 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xp12 out enb12 t12 vdda sky130_fd_pr__pfet_01v8 w=55 l=0.15 nf=10 ad=7.98 as=9.57 pd=57.9 ps=69.48
xn13 out en13 t13 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16
xp13 out enb13 t13 vdda sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* code 14, pfet alone
xn14 out en14 t14 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xp14 out enb14 t14 vdda sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32

* code 15, tap 1.34 v, full-scale end, pfet for 110 ohm at ss_cold, nfet speeds the start of the rise
xn15 out en15 t15 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xp15 out enb15 t15 vdda sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06

.ends hll_bank_p
