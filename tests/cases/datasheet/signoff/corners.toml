# test input for tests/test_datasheet.py, written by tests/cases/datasheet/make_case.py
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vlogic = 1.2}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = 0
res = "wcs"
cap = "wcs"
params = {vlogic = 1.08}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 70
res = "wcs"
cap = "wcs"
params = {vlogic = 1.08}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.6
temp = 0
res = "bcs"
cap = "bcs"
params = {vlogic = 1.32}

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.6
temp = 70
res = "bcs"
cap = "bcs"
params = {vlogic = 1.32}
