kind = "models"

[[spec]]
name = "power"
figure = "section.pout_dbm"
min = 13
unit = "dBm"
about = "Output power"

[[spec]]
name = "stress"
figure = "section.stress_v"
max = 2.08
unit = "V"
about = "Worst device voltage"

[[spec]]
name = "gain"
figure = "section.gain_db"
unit = "dB"
stretch = true
about = "Reported gain"
