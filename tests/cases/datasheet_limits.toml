# datasheet table test: rows of the specification
kind = "models"
kit = "sky130"

[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 60
unit = "dB"
about = "Amplifier gain"

[[spec]]
name = "noise"
figure = "amp.noise_uv"
max = 18
unit = "uVrms"
about = "Amplifier noise"

[[spec]]
name = "power"
figure = "amp.power_uw"
max = 300
unit = "uW"
about = "Amplifier power"

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 84
unit = "dB"
about = "Peak SNDR, model"

[[spec]]
name = "noise_stretch"
figure = "amp.noise_uv"
max = 12
stretch = true
unit = "uVrms"
about = "Amplifier noise, stretch"
