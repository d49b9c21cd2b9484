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

[[spec]]
name = "offset_hot"
figure = "offset.offset_mv"
max = 5
at = {temp = [85, 125]}

[[spec]]
name = "gain_low"
figure = "gain.gain_db"
max = 1
at = {vdd = [1.7]}

[[spec]]
name = "gain_hot"
figure = "gain.gain_db"
max = 1
at = {temp = [85], vdd = [1.7, 1.9]}
