# test input for tests/test_datasheet.py, written by tests/cases/datasheet/make_case.py

[[spec]]
name = "wake_after_active"
figure = "wake_long.settle_us"
max = 2
unit = "us"
