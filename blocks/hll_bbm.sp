.subckt hll_bbm in keep en enb vdda vss resistor_length=32 pull_width=6

* input nand, keep low opens the switch for the refresh of a bootstrapped gate
* keep is tied to vdda on the drivers of plain switches
xn0 inb in series vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; series pair as strong as one 0.65 um device, since sel fans out to two drivers
xn1 series keep vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xp0 inb in vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 ; turn-off edge into the slow-node pull-down
xp1 inb keep vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58

* slow node, rises through the poly resistor and falls at once
* the rising node is sensed by nfets near their threshold, which tracks the rc across corners far better than a pfet would
xps pullup inb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=5.2 l=0.15 ad=1.51 as=1.51 pd=10.98 ps=10.98 ; on-resistance well below the poly resistor
* 32 um gives about 5.3 kohm into the gate load of s; the drivers in the macro set their own length
xr1 pullup s sky130_fd_pr__res_generic_po w=0.35 l={resistor_length}
xns s inb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; discharges about 30 fF of gate load on turn-off

* en predriver
xna sb s vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=4.98 ps=4.98 ; low threshold on the rising slow node
xpa sb s vdda vdda sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; only holds en off, so kept small on the slow node

* en driver, nfet switch gate
* en is pulled down straight from the nand on turn-off, two stages ahead of xn6, since the old switch must
* open before the new one closes; xp6 still conducts for those stages, which costs a few ps of crowbar
xn6 en sb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; holds en low
xnf en inb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; pulls en below a switch's threshold against xp6
xp6 en sb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 ; turn-on edge near 0.1 ns at ss_cold

* enb driver, pfet switch gate
* the drivers of the wide plain pfets widen the pull-up
xn8 enb s vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.99 as=0.99 pd=7.38 ps=7.38 ; turn-on edge near 0.1 ns at ss_cold
xp8 enb s vdda vdda sky130_fd_pr__pfet_01v8_hvt w={pull_width} l=0.15 ad={0.29*pull_width} as={0.29*pull_width} pd={2*pull_width + 0.58} ps={2*pull_width + 0.58} ; turn-off into the switch's pfet gate
* enb is lifted straight from the nand on turn-off, a stage ahead of xp8, to a threshold below vdda, which
* already turns off a pfet on the taps near vrefh; it is off before xn8 pulls enb down at turn-on
xnu vdda inb enb vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends hll_bbm
