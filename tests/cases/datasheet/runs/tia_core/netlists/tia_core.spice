* tia_core, extracted by Magic
* test input for tests/test_datasheet.py, written by tests/cases/datasheet/make_case.py
