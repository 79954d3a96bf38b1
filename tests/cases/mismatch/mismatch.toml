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

# the refresh of a held switch under mismatch, also at the fast corner where keep has the least margin
[[spec]]
name = "refresh_mismatch"
figure = "hold.refresh_missed"
max = 0
samples = 10
corners = ["tt", "ff_hot"]
reason = "a record outside CI, at the typical corner and the fast corner where the refresh pulse is shortest"
about = "Code 9 held for 20 periods: held edges not reopened or not recharged, 10 fixed-seed mismatch samples"

[[spec]]
name = "hold_drive_mismatch"
figure = "hold.drive_v"
stretch = true
unit = "V"
samples = 10
corners = ["tt", "ff_hot"]
reason = "a record outside CI, at the typical corner and the fast corner where the refresh pulse is shortest"
about = "Code 9 held for 20 periods: lowest boosted drive at a sampling instant, 10 fixed-seed mismatch samples (reported)"
