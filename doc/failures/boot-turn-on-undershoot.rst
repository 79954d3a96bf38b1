hll_boot drives its own nodes outside the rails at every switch event
=====================================================================

With the stress bench reading the whole transient after release, hll_boot misses both peak rows at ff_hot (schematic hll_boot, extracted core, run folder build/signoff/stress_ff_hot_before): stress.vpeak_v is 2.221 V against 2.05 V and stress.junction_peak_v is 0.307 V against 0.1 V. At tt and ss_cold the peak stays within its row (1.983 and 1.936 V), but the recharge pfet's source junction is forward-biased by 0.241 and 0.418 V (build/signoff/stress_tt_before, stress_ss_cold_before).

Three effects add up, all at the turn-on of the code-13 drivers (t13 and t3) and again at their turn-off.

* enb falls about 50 ps before en rises. Through the gate-to-drain capacitance and the channel charge of the turn-off nfet and the bottom-plate pull-down, it kicks the cascode's middle node to -0.11 V and the bottom plate and the boosted gate to about -0.1 V before anything pulls them back up. The cascode then sees 2.10 V from gate to source.
* When the pass pfet joins the top plate to the gate node, the gate takes its charge from the capacitor. The top plate drops to 1.76 V and the floating bottom plate follows it to -0.12 V. The pass gate, tied to the bottom plate, reaches -0.24 V, which puts 2.221 V across the release pfet and forward-biases the drain junctions of the start and track nfets by 0.24 V.
* The recharge pfet has its n-well on the top plate and its source on vdda, so whenever the top plate is below vdda that source junction is forward-biased by the difference. This happens during the charge sharing at turn-on (0.307 V) and again at turn-off (0.24 to 0.27 V). At turn-off the bottom plate returns to vss while the capacitor still holds only the drive it reached, about 0.25 V below vdda, and the pfet must restore that charge.

The old t_over_ps figure, 1860 ps in the same run, came from an idle driver's recharge pfet whose top plate sat millivolts above 1.98 V with the supply ringing. Counted from 1.99 V and for each period and device, it reads 92.5 ps, from the cascode of the code-13 P driver at its turn-on.

Three changes were tried (the third at two sizes) in a scratch ngspice deck of one hll_bbm (12 um resistor) and hll_boot on t13 and on t3 at ff_hot, each tap behind 250 ohm with its bootstrapped 8 um switch. The deck turns the switch on, reopens it twice for 0.3 ns through keep, then turns it off. Each figure is the worse of the two drivers, from this deck and not from the stress bench.

.. list-table::
   :header-rows: 1

   * - Change
     - Bottom plate, lowest
     - Worst pair
     - Recharge pfet source junction
   * - none
     - -0.27 V
     - 2.23 V (release pfet)
     - 0.39 V
   * - bottom plate held on vss until the boosted gate has risen: its pull-down gated by a node that en low precharges to vdda and the cascode's middle node discharges
     - -0.08 V
     - 2.23 V (cascode, whose middle node is slower)
     - 0.36 V
   * - gate node precharged from vdda through an nfet gated by en before the top plate is shared
     - -0.07 V (enb kick)
     - 2.13 V (pass pfet, during a refresh)
     - 0.32 V, at turn-off
   * - the precharge with a 10 um recharge pfet and the 4 um bottom-plate pull-down
     - -0.05 V
     - 2.12 V (pass pfet)
     - 0.27 V, at turn-off
   * - the same with a 1 um bottom-plate pull-down
     - -0.02 V
     - 2.19 V (cascode)
     - 0.28 V, at turn-off

Holding the bottom plate on vss or precharging the gate removes the undershoot of the bottom plate and the pass gate. Neither limits the top plate's excursion below vdda, which the recharge pfet's n-well rule turns into a forward-biased junction at every turn-on and turn-off.

Well switch and middle-node pull-up
-----------------------------------

The next attempt left the top plate's excursion alone and moved the recharge pfet's n-well instead. It added these devices to hll_boot, in the same scratch deck first:

.. list-table::
   :header-rows: 1

   * - Device
     - Connection
     - Purpose
   * - pfet_01v8, 0.42 um
     - vdda to a well node, gate on the top plate, body on the well node
     - well node to vdda while the top plate is below it
   * - pfet_01v8, 0.42 um
     - top plate to the well node, gate on vdda, body on the well node
     - well node to the top plate while it is boosted
   * - pfet_01v8_hvt, 0.42 and 1 um
     - vdda to the cascode's middle node, gate on enb
     - middle node at vdda while the switch is on, so enb's falling edge cannot pull it below vss
   * - cap_mim_m3_1, 2 x 2 um
     - middle node to vss
     - holds the middle node against enb's rising edge

The recharge pfet's body went onto the well node. The pull-up on the middle node works at turn-on (cascode at most 2.01 V) but moves the kick to turn-off: enb's rising edge, through the gate-to-drain capacitance of the turn-off nfet, lifts the middle node from vdda to 2.18 V with the 0.42 um pull-up alone, and to 2.06 V once the 2 x 2 um capacitor is added. The well switch leaves the recharge pfet forward-biased by 0.20 V. Its two pfets conduct only when the top plate and vdda differ by more than a threshold, and neither the 0.22 V dip of the charge sharing nor the 0.25 V dip after turn-off gets that far, so the well node is left to its junction capacitance, which couples it to the top plate. A 2 x 2 um capacitor from the well node to vdda holds it through the dips, but then the well lags the top plate by a threshold during the boost and the drain junction is forward-biased by 0.43 V. Sharing the well node with the pass pfet added its junctions to that coupling and gave 0.45 V. The bottom plate still fell to -0.20 V, which a bottom-plate hold released by a local inverter of en did not cure, because the hold's gate node is kicked by the bottom plate's own swing (2.35 V across the inverter's pfet at ff_hot, bottom plate at -0.37 V at ss_cold).

The version with the well switch on the recharge pfet only, the 1 um pull-up and the middle-node capacitor was run in the stress bench:

.. list-table::
   :header-rows: 1

   * - Corner, run folder
     - stress.vpeak_v
     - stress.junction_peak_v
     - stress.junction_fwd_v
   * - ff_hot, build/signoff/stress_ff_hot_attempt4
     - 2.141 V (release pfet of code 3)
     - 0.180 V (recharge pfet's drain, code 13)
     - 0.001 V (recharge pfet's drain, code 3)
   * - ss_cold, build/signoff/stress_ss_cold_attempt4
     - 1.926 V
     - 0.306 V (start nfet's drain, code 13)
     - 0.002 V (recharge pfet's drain, code 3)

Both peaks fall (from 2.221 V and 0.307 V at ff_hot, and from 0.418 V at ss_cold), but neither row is met, and the well switch breaks row stress_junction: on the low taps the boosted top plate is only a few tenths of a volt above vdda, inside the well switch's dead band, so in steady state the well settles a millivolt or two below the top plate. tt was not run. Because the attempt trades a met row for two that are still missed, it was not kept, and ron, bbm, settle, pd, hold, noise and the planted fault were not rerun with it.

A well switch cannot hold a node within 0.1 V of a rail that moves by less than a threshold, so the recharge pfet's n-well has to be tied to a node that is never below either of its terminals by construction. The fix therefore still has to control the top plate itself, for example by recharging the capacitor while the bottom plate is still being released or by a capacitor large enough that the charge given to the gate moves the top plate by less than 0.1 V. That fix is not yet found, so hll_boot is unchanged and the rows stress_peak and stress_junction_peak are open in signoff/pending.
