[[corner]]
name = "tt"

[[corner]]
name = "slow"

[[spec]]
name = "image"
figure = "trimmed.image_db"
min = 30
unit = "dB"

[[spec]]
name = "power"
figure = "power.power_mw"
max = 16
unit = "mW"

[[spec]]
name = "corner_freq"
figure = "trimmed.lp_f3db_mhz"
min = 7.125
max = 7.875
unit = "MHz"

[[spec]]
name = "model_agreement"
figure = "model.image_error_db"
max = 1.5
unit = "dB"
