kind = "models"
kit = "sky130"

[models]
no_liberty = "design-review runs of the transistor benches, judged by reading their figures"

[library]
cells = ["hll_core", "hll_bbm", "hll_boot"]
schematic = "blocks/{cell}.sp"

[spice]
init = ["set num_threads=1"]

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[bench]]
name = "runt"
deck = "tests/cases/review/runt.sp"

[[bench]]
name = "pd_shift"
deck = "build/review/pd_shift.sp"

[[bench]]
name = "noise_all_low"
deck = "build/review/noise_all_low.sp"
post = "python3 tools/sampling.py noise"

[[bench]]
name = "pd_clamp_dead"
deck = "build/review/pd_clamp_dead.sp"

[[spec]]
name = "pd_clamp_dead"
figure = "pd_clamp_dead.i_na"
stretch = true
unit = "nA"

[[spec]]
name = "runt_vmid"
figure = "runt.ivmid_ua"
stretch = true
unit = "uA"

[[spec]]
name = "runt_ready_after"
figure = "runt.ready_after"
stretch = true
unit = "V"

[[spec]]
name = "runt_ready_restart"
figure = "runt.ready_restart"
stretch = true
unit = "V"

[[spec]]
name = "runt_shift"
figure = "runt.shift_mv"
stretch = true
unit = "mV"

[[spec]]
name = "pd_shift"
figure = "pd_shift.i_na"
stretch = true
unit = "nA"

[[spec]]
name = "noise_all_low"
figure = "noise_all_low.vn_uv"
stretch = true
unit = "uV rms"

[[bench]]
name = "settle"
deck = "benches/settle.sp"
post = "python3 tools/sampling.py settle build/stimulus/settle.codes"

[[spec]]
name = "settle_ss_hot"
figure = "settle.err_mv"
stretch = true
unit = "mV"
