# test input for tests/test_datasheet.py, written by tests/cases/datasheet/make_case.py

[[spec]]
name = "rf_dc"
figure = "core_rf.rf_dc_mohm"
min = 0.8
max = 1.25
unit = "Mohm"

[[goal]]
figure = "tia_core.area_um2"
max = 6000
