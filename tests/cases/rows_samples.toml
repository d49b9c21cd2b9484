[[spec]]
name = "baseline"
figure = "baseline.residual_pct"
max = 2

[[spec]]
name = "baseline_mismatch"
figure = "baseline.residual_pct"
max = 2
samples = 30
corners = ["tt"]

[[spec]]
name = "offset_cold"
figure = "offset.offset_mv"
max = 5
samples = 10
corners = ["ss_cold"]

[[spec]]
name = "gain_spread"
figure = "gain.gain_db"
max = 1
samples = 20
