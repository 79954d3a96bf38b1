.subckt hll_load in samp phi phib vdda vss

* sampling switch, bootstrapped as an adc front end on a 1.62 v supply would be
* 8 um gives about 100 ohm at tt with the drive hll_load_boot reaches on any input
xswitch samp gate in vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xboot phi phib in gate vdda vss hll_load_boot

* sampling capacitor, 300 ff at typical
xcs samp vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

.ends hll_load

* the front end's own bootstrap, the circuit hll_boot had before the nfet precharge and the bottom-plate
* feed were added; the load stays the same while the macro's drivers change
.subckt hll_load_boot en enb tap gate vdda vss

* boost capacitor, top plate on the boosted side
* about 295 fF, ten times the gate node's own load, so the drive stays near 0.9 vdda after charge sharing
xcb top bottom sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* recharge while the switch is off
* the bottom plate falls with the gate, so the top plate comes down to the drive level and the
* refresh window after each updating edge only restores what the last turn-on shared
* hvt, because while the switch is on this device holds the boost across its channel with its gate
* at its source, where a plain pfet_01v8 leaks about 15 nA at ff_hot and drains the capacitor within a period
* 6 um in 2 or 3 fingers falls in a bin of the kit's hvt model that stops ngspice at ff_hot, so the width
* grows in 2.5 um fingers
* 10 um, because 5 um left the top plate 7 % short of vdda when the refresh at ff_hot reclosed the switch
xcharge top gate vdda top sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 ; well on the boosted node
xbottom bottom enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; pulls 300 fF down inside the refresh window

* turn-on, top plate onto the gate and bottom plate onto the tap
* hvt because the pass device holds vdda across itself with its gate off in power-down, where a
* plain pfet_01v8 of this width leaks about 240 nA at ff_hot
xpass gate pgate top top sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xfollow bottom gate tap vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 ; lifts the bottom plate from the tap
xstart pgate en bottom vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; starts the pass device before the gate has risen
xtrack pgate gate bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; holds the pass gate on the bottom plate

* pass device off at once on turn-off, so the boost is not drained into the pull-down
xrelease pgate en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* turn-off, cascode keeps the lower device within vdda
xcascode gate vdda stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xoff stack enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

.ends hll_load_boot
