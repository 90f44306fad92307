# Prescaler frequency range

Written by tools/prescaler_range.py from `make prescaler-range`. Each run is prescaler_1g's deck
(flush, four divide-by-5 periods, six divide-by-4 periods, carrier 45% high through 1 kOhm) on nominal
devices, `signoff sim signoff/prescaler.toml prescaler_1g --corner CORNER --samples 0 --at fck=F --at tstep=T`.
The longest time step T is the deck's 10 ps from 860 MHz up and a hundredth of the carrier period below,
to keep the sweep short. A carrier is correct when the count finds no error. The sweep runs 1 to 6000 MHz and is refined twice near each edge, to within 3% where two passes reach it.
The runs simulate the extracted layouts of prescaler, sg13g2_buf_1, sg13g2_buf_2 and sg13g2_dfrbpq_1.

| Corner | Lowest correct (MHz) | Run below it | Highest correct (MHz) | Run above it | 860 to 1000 MHz |
|---|---|---|---|---|---|
| typ_1p20V_27C | 2.154 | 1.668, 4 errors | 2556 | 2667, 5 errors | inside |
| slow_1p05V_m40C | 1 | none, lowest run | 1444 | 1500, 3 errors | inside |
| slow_1p05V_85C | 1.668 | 1.291, 6 errors | 1556 | 1611, 5 errors | inside |
| fast_1p32V_m40C | 1 | none, lowest run | 3778 | 3889, 5 errors | inside |
| fast_1p32V_85C | 52.19 | 44.81, 7 errors | 3667 | 3778, 5 errors | inside |

860 to 1000 MHz is inside the range at every corner.

## Every run

| Carrier (MHz) | typ_1p20V_27C | slow_1p05V_m40C | slow_1p05V_85C | fast_1p32V_m40C | fast_1p32V_85C |
|---|---|---|---|---|---|
| 1 | 6 errors | correct | 6 errors | correct | 20 errors |
| 1.291 | 6 errors | - | 6 errors | - | - |
| 1.668 | 4 errors | - | correct | - | - |
| 2.154 | correct | - | correct | - | - |
| 4.642 | correct | - | correct | - | - |
| 10 | correct | correct | correct | correct | 6 errors |
| 30 | correct | correct | correct | correct | 6 errors |
| 44.81 | - | - | - | - | 7 errors |
| 52.19 | - | - | - | - | correct |
| 59.56 | - | - | - | - | correct |
| 66.94 | - | - | - | - | correct |
| 100 | correct | correct | correct | correct | correct |
| 300 | correct | correct | correct | correct | correct |
| 600 | correct | correct | correct | correct | correct |
| 860 | correct | correct | correct | correct | correct |
| 1000 | correct | correct | correct | correct | correct |
| 1167 | - | correct | - | - | - |
| 1333 | - | correct | - | - | - |
| 1389 | - | correct | - | - | - |
| 1444 | - | correct | - | - | - |
| 1500 | correct | 3 errors | correct | correct | correct |
| 1556 | - | - | correct | - | - |
| 1611 | - | - | 5 errors | - | - |
| 1667 | - | - | 9 errors | - | - |
| 1833 | - | - | 12 errors | - | - |
| 2000 | correct | 11 errors | 10 errors | correct | correct |
| 2333 | correct | - | - | - | - |
| 2444 | correct | - | - | - | - |
| 2556 | correct | - | - | - | - |
| 2667 | 5 errors | - | - | - | - |
| 3000 | 11 errors | 10 errors | 10 errors | correct | correct |
| 3333 | - | - | - | correct | correct |
| 3667 | - | - | - | correct | correct |
| 3778 | - | - | - | correct | 5 errors |
| 3889 | - | - | - | 5 errors | 9 errors |
| 4000 | 10 errors | 10 errors | 10 errors | 10 errors | 10 errors |
| 6000 | 12 errors | 11 errors | 10 errors | 12 errors | 11 errors |

The sweep made 97 runs, 41.8 minutes of run time added over the runs. Each run is one
ngspice process on one thread, so this is its CPU time where the machine had a core free for every run.
