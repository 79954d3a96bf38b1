Output wiring of the first drawn core
=====================================

The first drawing of hll_core passed DRC and LVS, but its extracted netlist put 130 fF of wiring on outp and 135 fF on outn, where the schematic had carried an estimate of 30 fF. With the core extracted the outcap bench read 228.5 fF at ss_cold against the 220 fF budget. Each switch's drain reached the output bus through its own second-metal bar and a riser that ran the full height of the row beside the pfet, up to a bus at the row's outer edge, and the tap lines stayed 2 um wide where they crossed that bus.

The bus now runs between the nfets and the pfets, and the drain strips of both devices reach it directly, so there are no drain bars or risers. The source bar sits 0.58 um from the bus, the first-metal strips of each device are 0.23 um wide except round their vias, and a tap line narrows to 0.6 um once it leaves the string, where it carries no current. The extracted wiring is then 94.5 fF on outp and 99.0 fF on outn, and outcap reads 216.7, 210.1 and 202.8 fF at ss_cold, tt and ff_hot (signoff sim of the outcap bench on the extracted core).

Most of what is left is the coupling between the drain and source strips inside each multi-finger switch, which grows with the switch's width and not with its finger count: the wide pfets on taps 14 to 16 give 9 to 12 fF each.
