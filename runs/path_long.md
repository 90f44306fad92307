# Long path runs

Written by tools/path_long_table.py from `make path-long`: two whole compare cycles at N = 860 and N = 960,
typical corner, carrier at N times the 1 MHz reference, counters preset 20 periods before the first reload.
The runs simulate the extracted layouts of follower, prescaler, pump, sg13g2_buf_1 and sg13g2_buf_2, and the schematics of pfd and test_switch. A run that failed is listed with what it did not print.

| Run | Corner | errors | compares | po_periods | div5_margin_ns | div5_early_ns | phase_error_ns | charge_error_pct | analog_uw | CPU s | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|
| path_long_860 | typ_1p20V_27C | 0 | 3 | 461 | 3.7003 | 0.3699 | 1.9377 | 1.9941 | 137.456 | 2274 | complete |
| path_long_960 | typ_1p20V_27C | 0 | 3 | 511 | 3.2704 | 0.3703 | 2.0008 | 2.0648 | 140.745 | 2365 | complete |
