# made-up crossings configuration for tests/test_crossings_table.py
include = "tests/cases/crossings/limits.toml"

[[spec]]
name = "fc"
figure = "ac.fc_lp_mhz"
min = 16
max = 25
unit = "MHz"
corners = ["tt"]

[[corner]]
name = "cx"
process = "ss"
vdd = 1.08
temp = 0
res = "bcs"
cap = "bcs"
hbt = "bcs"
