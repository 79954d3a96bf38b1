include = "signoff/hairlineladder.toml"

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
name = "noise_boost_vss"
deck = "build/review/noise_boost_vss.sp"
post = "python3 tools/sampling.py noise"

[[bench]]
name = "pd_clamp_dead"
deck = "build/review/pd_clamp_dead.sp"

[[bench]]
name = "pd_boosted"
deck = "tests/cases/review/pd_boosted.sp"
