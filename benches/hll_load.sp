.subckt hll_load in samp phi phib vdda vss

* sampling switch, 100 ohm at tt on the nfet alone at 0.9 v
* the pfet holds the upper levels, where the nfet has no overdrive
xn in phi samp vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=6 ad=4.64 as=6.19 pd=33.74 ps=44.99
xp in phib samp vdda sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48

* sampling capacitor, 300 ff at typical
xcs samp vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

.ends hll_load
