.subckt hll_boot en enb tap gate vdda vss

* boost capacitor, top plate on the boosted side
* about 440 fF, so the drive stays near 0.9 vdda after charge sharing
* 12 x 12 um (about 295 fF) reached 1.455 V at the top bootstrapped tap at ss_cold, and 1.408 V once the
* precharge, the bottom-plate feed and the middle-node capacitor were added; 14.5 x 14.5 um, with the wider
* recharge pfet below, reaches 1.464 V
xcb top bottom sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5

* recharge while the switch is off
* the bottom plate falls with the gate, so the top plate comes down to the drive level and the
* refresh window after each updating edge only restores what the last turn-on shared
* hvt, because while the switch is on this device holds the boost across its channel with its gate
* at its source, where a plain pfet_01v8 leaks about 15 nA at ff_hot and drains the capacitor within a period
* 6 um in 2 or 3 fingers falls in a bin of the kit's hvt model that stops ngspice at ff_hot, so the width
* grows in 2.5 um fingers
* 12.5 um for the 440 fF capacitor, where 10 um left 15 held edges at ff_hot short of 5 % when the refresh
* reclosed the switch (5 um had left the 295 fF one 7 % short)
xcharge top gate vdda top sky130_fd_pr__pfet_01v8_hvt w=12.5 l=0.15 nf=5 ad=2.175 as=2.175 pd=16.74 ps=16.74 ; well on the boosted node
xbottom bottom enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; pulls 300 fF down inside the refresh window

* bottom plate fed from its tap from the moment en rises, so the charge sharing of the turn-on cannot
* pull it below vss before the follower conducts (left floating, it reached 0.23 V below vss at ss_cold)
* 1 um: a wider feed lifts the plate before the pass device is on and slows the pass gate's fall
xlead bottom en tap vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* turn-on, top plate onto the gate and bottom plate onto the tap
* hvt because the pass device holds vdda across itself with its gate off in power-down, where a
* plain pfet_01v8 of this width leaks about 240 nA at ff_hot
xpass gate pgate top top sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xfollow bottom gate tap vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 ; lifts the bottom plate from the tap
xstart pgate en bottom vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; starts the pass device before the gate has risen

* the gate's first rise from vdda rather than from the boost capacitor, so less charge is shared and
* the bottom plate is kicked less; the cascode keeps en's device within vdda while the gate is boosted
* the pair feeds the gate beside the pass device until the gate passes about a threshold below vdda
* 3 um each made the turn-on about 70 ps faster at ss_cold in a run of one driver, which keeps switch_on
* within 1.45 ns with the bottom-plate feed
xpre vdda en premid vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xprec gate vdda premid vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xtrack pgate gate bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; holds the pass gate on the bottom plate

* pass device off at once on turn-off, so the boost is not drained into the pull-down
xrelease pgate en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enb's falling edge, a little ahead of en's rise, pulls the pass gate down against the kick that en's edge
* gives it through xstart and xrelease, which otherwise lifted it about 80 mV above vdda at ff_hot
* 1 x 1 um, about 2 fF: 1.5 x 1.5 um carried the pass gate's own rise at turn-off back into enb
xcpk pgate enb sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* turn-off, cascode keeps the lower device within vdda
xcascode gate vdda stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xoff stack enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* about 8 fF on the middle node, so enb's falling edge through xoff cannot pull it below vss while it floats
* (it put 2.05 V from gate to source on the cascode at ff_hot)
xcstack stack vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.ends hll_boot
