An nfet recharge path for hll_boot, tried and not taken
=======================================================

The recharge pfet of hll_boot has its n-well on the top plate, so its source junction is forward-biased whenever the top plate falls below vdda (doc/failures/boot-turn-on-undershoot.rst). The plan replaces it by two nfet_01v8 from vdda to the top plate, one gated by vdda and one by a local doubler, holds the bottom plate on vss until the follower has taken it, and releases the pass pfet before the gate's pull-down starts. Five versions of that circuit were built and run. None kept every row that the present hll_boot meets, so the present hll_boot stays, and stress_peak and stress_junction_peak stay open.

Every figure below comes from `signoff sim` of one bench at one corner, with the core extracted and hll_boot on its schematic. From the second version on, the stress bench started every boost capacitor and doubler capacitor at 0 V.

Versions
--------

.. list-table::
   :header-rows: 1

   * - Circuit
     - stress_peak (V) at ff_hot, tt, ss_cold
     - stress_junction_peak (V)
     - What stopped it
   * - Nfet pair, doubler plate from a NAND of enb and a pump line high with clk, gate pull-down from enb
     - 2.288, 2.120, 2.027
     - 0.310, 0.320, 0.408
     - The NAND's middle node floats while the switch is on, and the pump's falling edge kicked it 0.29 V below vss. The doubler lifted its output by 0.45 vdda only, and at ss_cold the top plate stopped a threshold below vdda.
   * - Gate pull-down behind a second series device on a slow copy of en, bottom-plate pull-down on the same node, 20 fF on that node
     - 2.104, 1.915, 1.887
     - 0.102, 0.119, 0.276
     - The node between the two series pull-down devices floats while the switch is on and sat 0.12 V below vss at a steady instant at ss_cold. The doubler's settling current left its second plate 1 mV above vdda 4 ns after an edge at ff_hot. Both broke stress_steady and stress_junction. The pass pfet stayed on through the 0.23 ns refresh at ff_hot and hold missed 14 refreshes.
   * - Local copy of en taken from enb, pass gate released to vdda by it, 8 um lvt recharge nfet, doubler pumped every period
     - 2.125, 1.941, 1.975
     - 0.122, 0.119, 0.120
     - Refresh met, but random read 3.05 mW at tt against the 2.6 mW of the power row. Lifting 22 doubler plates every period costs about 0.8 mW. With a 3 um recharge nfet and smaller plates it read 2.73 mW and missed 19 refreshes at ff_hot.
   * - Doubler lifted at every turn-off and held while the switch stays off, plates from NOR gates so that the second plate falls first, fill nfets on both doubler nodes, hvt pfets where they are off in power-down
     - 2.087, 1.913, 1.858
     - 0.153, 0.121, 0.136
     - random 2.32 mW at tt, hold met its refresh at ff_hot at 1.98 and 1.62 V, and stress_steady and stress_junction were met. Its plain pfets that are off in power-down leaked 5.2 uA at ff_hot (pd), and with those made hvt pd read 140 nA. Later sizings (a separate local enable for the plates and the hold, a 4 um start nfet, an lvt fill nfet) read 2.113 to 2.118 V and 0.140 to 0.201 V at ff_hot. switch_on read 1.527 to 1.539 ns at ss_cold against 1.45 ns: the bottom plate is held on vss until a slowly falling node releases it, which delays the last part of the gate's rise. The doubler's output reached 1.76 to 1.87 vdda against the plan's 1.65.
   * - The same with the bottom-plate hold falling faster
     - not run at ff_hot, 1.971, 1.925
     - not run at ff_hot, 0.200, 0.244
     - switch_on 1.4545 ns at ss_cold, still over 1.45 ns, while the charge sharing at turn-on pulled the bottom plate 0.24 V below vss.

Cause
-----

At turn-off three nodes move in an order that no fixed size holds at every corner. The pass pfet must be off before the gate is pulled down, so that the pull-down does not drain the top plate. The gate must then fall ahead of the top plate, because the pass pfet's drain, the gate node, must not rise above its n-well, the top plate. The top plate only falls when the bottom plate is pulled to vss, and at a high tap it must not be left more than 2.05 V above a gate that has already reached vss. With the pass gate released to vdda, the pass pfet stays on while the top plate is above vdda plus a threshold, so above a tap of about 0.8 V it holds the gate and the top plate together until the bottom plate falls. The bottom plate's pull-down and the gate's pull-down are two inverter chains from the same local enable, and their relative delay moves by about 50 ps between ff_hot and ss_cold. That is enough to forward-bias the pass pfet's drain by 0.12 to 0.15 V at one corner and to put 2.2 V across it at the other.

At turn-on the same hold node sets two opposite limits. Released early, the charge sharing current pulls the bottom plate below vss through the pull-down. Released late, it delays the gate's last rise past the 1.45 ns budget of switch_on.

The last 0.1 V of overshoot on the plate drivers and the local inverters comes from their inputs' fast edges through the gate-to-drain capacitance of the switching devices. en itself is driven 0.12 V below vss at ff_hot by hll_bbm at every turn-off, which puts 2.10 V across any hll_boot device between en and vdda, so the local enable had to be taken from enb.

Fix
---

None yet. The present hll_boot stays, and the stress bench now starts its boost capacitors empty. A next version should start the bottom plate's pull-down and release from the gate node's own movement rather than from a second inverter chain, which needs a sense of the boosted gate that keeps every pair within 1.98 V. An idle driver's doubler can be held rather than pumped every period: in the fourth version its output moved by under 1 mV/us at ff_hot (hold, idle drivers), so the power row does not require the per-period pump that the plan names.
