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

# the model bench with the deliberate test bug of tests/cases/review/model_full_scale_shape.patch, to show
# that model.err3_mv moves past its limit when the model's step shapes are wrong
[[bench]]
name = "model_full_scale_shape"
cell = ["hll_core", "hll_bbm", "hll_boot"]
command = "python3 build/review/tools/model_bench.py"
as_printed = ["err_mv", "err3_mv"]
