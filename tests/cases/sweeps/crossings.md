# Crossings

Made-up lines in the form of tools/crossings_table.py's tables, for tests/test_sweeps.py.

### cx (ff, 1.08 V, 85 C, passives bcs)

| bench | figure | values | worst, at | row: limit | status |
|---|---|---|---|---|---|
| startup | settle_us | 1.2 to 1.5 | 1.5 at cx temp=0 | startup: <= 10 us | met |
| ac | fc_cal0_27c_mhz | 26.5 to 27.5 |  | no row | printed |
| ac | cal_bit | 1 |  | no row | printed |
| ac | fc_lp_mhz | 19.5 to 20.75 | 19.5 at cx temp=85 | fc_20m: 16 to 25 MHz | met |
| noise | vn_in_uvrms | 89.8 to 108 | 108 at cx temp=85 | noise: <= 150 uVrms | met |
