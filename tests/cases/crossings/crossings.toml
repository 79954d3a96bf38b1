include = "signoff/hairlineladder.toml"

# slow and hot with the passives high, where the string and the nfets are slowest together
[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

# fast and hot at low supply
[[corner]]
name = "ff_low_supply"
process = "ff"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

# passives against the transistors
[[corner]]
name = "ss_cold_passives_low"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ff_hot_passives_high"
process = "ff"
vdd = 1.98
temp = 85
res = "high"
cap = "high"

# fast and cold at high supply, where the bootstrap's pairs see the most
[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"

# the rest of the grid of process, supply and temperature, for the settle bench's steps and switch timing
[[corner]]
name = "tt_cold_low_supply"
process = "tt"
vdd = 1.62
temp = -40

[[corner]]
name = "tt_hot_low_supply"
process = "tt"
vdd = 1.62
temp = 85

[[corner]]
name = "tt_cold_high_supply"
process = "tt"
vdd = 1.98
temp = -40

[[corner]]
name = "tt_hot_high_supply"
process = "tt"
vdd = 1.98
temp = 85

[[corner]]
name = "ss_cold_high_supply"
process = "ss"
vdd = 1.98
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ss_hot_high_supply"
process = "ss"
vdd = 1.98
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ff_cold_low_supply"
process = "ff"
vdd = 1.62
temp = -40
res = "low"
cap = "low"
