# test input for tests/test_datasheet.py, written by tests/cases/datasheet/make_case.py

[[corner]]
name = "x_ss_hot_low"
process = "ss"
vdd = 3.0
temp = 70
res = "bcs"
cap = "bcs"
params = {vlogic = 1.08}

[[spec]]
name = "stress_hv_length"
figure = "stress.hv_short"
max = 0
unit = "devices"

[[spec]]
name = "reference_tc"
figure = "reference.rref_tc_ppm"
min = -300
max = 300
unit = "ppm/K"

[[spec]]
name = "reference_tc_applied"
figure = "reference.rhigh_tc_ppm"
max = -1500
unit = "ppm/K"

[[spec]]
name = "saturation"
figure = "saturation.sat_margin_mv"
min = 0
unit = "mV"
