# test input for tests/test_datasheet.py, written by tests/cases/datasheet/make_case.py

[[spec]]
name = "function"
figure = "function.zt_mohm"
min = 0.75
max = 1.3
unit = "Mohm"

[[spec]]
name = "transimpedance"
figure = "ac.zt15_mohm"
min = 0.75
max = 1.3
unit = "Mohm"
samples = 2

[[spec]]
name = "peaking"
figure = "ac.peaking_db"
max = 2
unit = "dB"

[[spec]]
name = "noise"
figure = "noise.in_fa"
max = 300
unit = "fA/rtHz"

[[spec]]
name = "noise_stretch"
figure = "noise.in_fa"
max = 200
unit = "fA/rtHz"
stretch = true

[[spec]]
name = "compression"
figure = "linearity.ip1db_na"
min = 400
unit = "nA pp"

[[spec]]
name = "dynamic_range"
figure = "model.dr_db"
min = 40
unit = "dB"

[[spec]]
name = "model_agreement"
figure = "model.noise_error_db"
max = 1.5
unit = "dB"

[[spec]]
name = "supply_active"
figure = "supply.idd_active_ma"
max = 4.5
unit = "mA"
corners = ["tt"]

[[spec]]
name = "supply_powerdown"
figure = "supply.idd_pd_ua"
max = 5
unit = "uA"

[[spec]]
name = "wake"
figure = "wake.settle_us"
max = 2
unit = "us"
