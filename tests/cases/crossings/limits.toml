# made-up limits for tests/test_crossings_table.py (not the project's)
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "gain"
figure = "ac.gain_2m_db"
min = 14.5
max = 16.5
unit = "dB"
at = {temp = [0, 85]}

[[spec]]
name = "pm"
figure = "stab.pm_dm_deg"
min = 55
unit = "deg"
at = {temp = [0, 85]}
