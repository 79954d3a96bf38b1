String fault hidden behind the drawn core
=========================================

Once hll_core was drawn and its layout listed in signoff/hairlineladder.toml, the planted string fault (one unit 12.3 um long for 20.3 um) was no longer caught: the first sign-off run with the extracted core reported that no item of spec:function went from pass to fail. The fault patches the string's schematic, but every bench now simulates the core as Magic extracts it from the layout, and the layout script drew every unit at a fixed 14.8 x 20.3 um, so the slip never reached a simulation. LVS would have refused the mismatch in signoff/hll_core.toml, but the function row could not see it.

The layout script now reads each unit's w and l from the string's schematic, as it already read every transistor's size, and draws the unit at that size in its slot (it refuses a unit larger than the slot). The fault's entry rebuilds the layout (make layout) after the patch. In the fault copy the extracted core then carries the short unit, and levels reads dnl_lsb of 0.175 LSB at tt, ss_cold and ff_hot against the row's 0.1 LSB (signoff run --only faults, fault copy short_string_unit). The unpatched layout is the same, shape for shape, as the one drawn with fixed sizes.
