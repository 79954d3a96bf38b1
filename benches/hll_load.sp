.subckt hll_load in samp phi phib vdda vss

* sampling switch, bootstrapped as an adc front end on a 1.62 v supply would be
* 8 um gives about 100 ohm at tt with the drive hll_boot reaches on any input
xswitch samp gate in vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xboot phi phib in gate vdda vss hll_boot

* sampling capacitor, 300 ff at typical
xcs samp vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

.ends hll_load
