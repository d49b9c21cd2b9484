kind = "models"

[[spec]]
name = "enc"
figure = "noise.enc_e"
max = 1200

[[spec]]
name = "enc_stretch"
figure = "noise.enc_e"
max = 800
stretch = true

[[spec]]
name = "power"
figure = "power.active_mw"
max = 0.8
corners = ["tt"]
reason = "stated at typical"

[[corner]]
name = "tt"
process = "tt"
