# Long path runs

Written by tools/path_long_table.py from `make path-long`: two whole compare cycles at N = 860 and N = 960,
typical corner, carrier at N times the 1 MHz reference, counters preset 20 periods before the first reload.
The runs simulate the extracted layouts of follower, prescaler and pump, and the schematics of pfd, sg13g2_buf_1, sg13g2_buf_2 and test_switch. A run that failed is listed with what it did not print.

| Run | Corner | errors | compares | po_periods | div5_margin_ns | div5_early_ns | phase_error_ns | charge_error_pct | analog_uw | CPU s | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|
| path_long_860 | typ_1p20V_27C | 0 | 3 | 461 | 3.7219 | 0.3659 | 1.9355 | 2.8469 | 136.599 | 4255 | complete |
| path_long_960 | typ_1p20V_27C | 0 | 3 | 511 | 3.2924 | 0.3663 | 1.9986 | 2.9133 | 139.792 | 4449 | complete |
