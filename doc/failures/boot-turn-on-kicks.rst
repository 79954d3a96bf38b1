Kicks at the bootstrap's turn-on, and the recharge pfet at its turn-off
=======================================================================

stress_peak was missed at ff_hot (2.180 V against 2.05 V) by three nodes of hll_boot that float for a moment at each turn-on and are pushed past a rail. Each now has a path or a capacitor that holds it, and stress_peak is met at its three corners, though not yet at the crossing of ff, 1.98 V and -40 C (below). stress_junction_peak is still missed, and its cause is in the recharge device itself (below).

Every figure here comes from `signoff sim` of one bench at one corner, with the core extracted and hll_boot on its schematic, the boost capacitors starting empty. Devices and nodes are those of blocks/hll_boot.sp.

Turn-on
-------

.. list-table::
   :header-rows: 1

   * - Node
     - Cause
     - Fix
   * - bottom plate
     - xbottom lets go as enb falls, and the pass device then shares the top plate with the gate while the follower is still off, so the charge sharing pulls the floating bottom plate below vss: 0.23 V at ss_cold, and the pass gate, tied to it through xstart, put 2.18 V across xrelease at ff_hot.
     - xlead, a 1 um nfet gated by en, feeds the bottom plate from its tap, and xpre with its cascode xprec lifts the gate from vdda at the same time, so the boost shares less charge. Every junction on the bottom plate stays within 0.06 V.
   * - pass gate
     - en's rising edge kicks the floating pass gate above vdda through the gate overlap of xstart and xrelease.
     - xcpk, about 2 fF from the pass gate to enb, whose falling edge comes a little ahead of en's rise. 1.5 x 1.5 um carried the pass gate's rise at turn-off back into enb and lifted enb to 2.052 V at ff_hot; 1 x 1 um does not.
   * - cascode middle node
     - enb's falling edge pulls the node below vss through xoff while it floats: 2.052 V from gate to source on xcascode at ff_hot.
     - xcstack, about 8 fF to vss.

The three fixes load the gate and the bottom plate, and the drive at the top bootstrapped tap fell from 1.455 to 1.408 V at ss_cold (settle). The boost capacitor grew to keep it:

.. list-table::
   :header-rows: 1

   * - Boost capacitor and recharge pfet
     - drive_top at ss_cold (V)
     - refresh at ff_hot (held edges missed)
   * - 12 x 12 um, 10 um
     - 1.408
     - 0
   * - 13 x 13 um, 10 um
     - 1.436
     - 0
   * - 14 x 14 um, 10 um
     - 1.459
     - 15
   * - 14 x 14 um, 12.5 um
     - 1.453
     - 0
   * - 14.5 x 14.5 um, 12.5 um, taken
     - 1.464
     - 0

With the circuit taken, the clean-clone CI run of 4503049 reads stress_peak 2.041, 1.895 and 1.866 V at ff_hot, tt and ss_cold, switch_on 1.4123 ns at ss_cold (1.4023 ns before) and settle 0.1048 mV, with every other row met as before. The planted fault tests/faults/kick_cap_on_en.patch, xcpk drawn onto en, reads 2.181 V at ff_hot.

Versions tried on the way, each stress at three corners. The first three ran while the bench's load still took its bootstrap from hll_boot (next section), the others with the load's own copy:

.. list-table::
   :header-rows: 1

   * - Version
     - stress_peak (V) at ff_hot, tt, ss_cold
     - What stopped it
   * - Feed and precharge as taken, with a 4 x 4 um capacitor on the bottom plate, a 1.5 x 1.5 um pass-gate capacitor and no capacitor on the middle node
     - 2.052, 2.023, 1.839
     - the middle node and enb, as in the table above
   * - The same with 1 x 1 um and the middle-node capacitor
     - 2.035, 1.888, 1.891
     - taken without the bottom-plate capacitor: with the feed alone every junction on the bottom plate stayed within 0.06 V
   * - The precharge's lower device as an hvt pfet gated by enb, so that the cascode is fully off while the gate is boosted
     - 2.088, 1.906, 1.869
     - enb's rising edge kicks the floating node between the two devices 0.39 V above vdda; and en, with one gate less on it, undershot further
   * - A 0.42 um hvt pfet holding that node at vdda
     - 2.067, 1.908, 1.895
     - enb undershoots by 87 mV at ff_hot, which puts 2.067 V across that pfet
   * - The precharge's lower device lvt
     - 2.043, 1.897, 1.899
     - met, with less margin at ff_hot than the plain nfet

At ff, 1.98 V, -40 C, the crossing that the plan adds to ff_hot for this row, stress_peak reads 2.055 V (`make boot-crossings`): during the refresh of a held driver the pass gate rises at the turn-off and carries enb, which hll_bbm holds high only through its small pfet, 75 mV above vdda through xcpk. A larger xcpk lifts enb further (1.5 x 1.5 um read 2.052 V at ff_hot for the same reason) and a smaller one gives back part of en's kick at turn-on, so the next step is a stiffer enb or a kick-free turn-on of the pass gate; this change does not reach it.

The bench's front end
---------------------

The sampling switch in benches/hll_load.sp, the front end that loads each output, took its bootstrap from hll_boot. With the new devices in it, the settle bench could not read its rows at ss_cold: the load's gate had dropped from 1.09 to 0.75 V above the output by the read instant. The front end is the converter's circuit, not the macro's, so the load now has its own copy of the bootstrap as it was before this change (hll_load_boot), and it stays put while the macro's drivers change. With it, settle and switch_on read as above.

Turn-off, and why stress_junction_peak is still missed
-------------------------------------------------------

The junction that stress_junction_peak finds is the recharge pfet's: 0.329, 0.298 and 0.268 V at ff_hot, tt and ss_cold with the circuit taken (clean-clone CI run of 4503049; 0.336, 0.346 and 0.354 V before). Behind it stands the pass device's drain, the gate, above its n-well, the top plate, at a turn-off: 0.104 V at tt (0.084 and 0.063 V at ff_hot and ss_cold). In the versions run while the bench's load still took its bootstrap from hll_boot, a runt on enb of an idle driver at a code change (down to 0.22 V and back) also kicked the pass gate through xcpk, and enb's return lifted it 0.136 V above vdda on xrelease's drain; in the clean-clone run xrelease's drain stays within 0.012 V.

The recharge pfet's junction is forward-biased by the circuit's own sequence, not by a race. At turn-on the capacitor gives part of its charge to the gate, so while the switch is on it holds the drive, not vdda: 1.56 V at ff_hot on the top bootstrapped tap (top plate 2.77 V, bottom plate 1.21 V, clean-clone run). At turn-off the bottom plate falls to vss and takes the top plate down to about the drive level, 1.66 V, and the pfet, with its source on vdda and its n-well on the top plate, is forward-biased by vdda less the drive until the refresh has recharged the capacitor. Draining less at turn-off or holding the plates better changes the drive by tens of millivolts, never by the 0.2 to 0.5 V that separate it from vdda. So no order or size of the turn-off reaches the 0.1 V row while the recharge device is a pfet with its n-well on the top plate. The recharge device has to change, as the plan for the device limits says, and the nfet recharge path of doc/failures/boot-nfet-recharge.rst remains the way; its doubler must then be kept up on a driver that stays idle for a long time, which a held doubler (under 1 mV/us of droop at ff_hot) does not do over milliseconds.
