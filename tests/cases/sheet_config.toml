[[spec]]
name = "gain"
figure = "event.gain_mv_fc"
min = 4
unit = "mV/fC"
about = "held step per charge"

[[spec]]
name = "gain_typical"
figure = "event.gain_mv_fc"
min = 4.5
corners = ["tt"]
reason = "typical target"
unit = "mV/fC"

[[spec]]
name = "ratio"
figure = "event.gain_ratio"
stretch = true
about = "gas gain over solid-state gain"

[[spec]]
name = "model"
figure = "model.error_pct"
max = 0.5
about = "model against transistors"
