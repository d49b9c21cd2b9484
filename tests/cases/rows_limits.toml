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
