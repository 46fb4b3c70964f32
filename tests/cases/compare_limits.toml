# test input for meas/tests/test_compare.py: the two rows that the comparison reads, with made-up limits
kind = "models"

[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
max = 3.0
unit = "mV"

[[spec]]
name = "cm_shift"
figure = "cmshift.dvod_mv"
max = 0.5
unit = "mV"
