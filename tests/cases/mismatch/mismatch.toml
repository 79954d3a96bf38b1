include = "signoff/hairlineladder.toml"

# bootstrap capacitors and the small mid-tap switches add mismatch of their own, so settling and the
# held level are run over fixed seeds at the typical corner, outside CI
[[spec]]
name = "settle_mismatch"
figure = "settle.err_mv"
max = 0.25
unit = "mV"
samples = 10
corners = ["tt"]
reason = "a record outside CI, at the corner where the mismatch samples of the specification run"
about = "Settling after every step of the settle bench, 10 fixed-seed mismatch samples"

[[spec]]
name = "hold_mismatch"
figure = "hold.drift_mv"
max = 0.25
unit = "mV"
samples = 10
corners = ["tt"]
reason = "a record outside CI, at the corner where the mismatch samples of the specification run"
about = "Code 9 held for 20 periods, 10 fixed-seed mismatch samples"
