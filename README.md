# auric_pump

auric_pump is the feedback path of a 915 MHz ISM-band integer-N synthesizer, built as a hard macro on IHP SG13G2. It divides the carrier by N = 860 to 960 in a hybrid divide-by-4/5 dynamic-ring prescaler and two pulse-swallow counters, compares the divided edge with a 1 MHz reference in a tri-state PFD, and delivers 20 uA pulses into the loop filter from a current-steering charge pump. A test mode steers the pump current to a test pin so that a production tester can measure it.

```
            +--------------------+   PO    +-----------------+   FB
 CK ------->| prescaler /4 or /5 |--buf--->| swallow counters|--buf--+
            | five-stage dynamic |         | (SystemVerilog) |       |
            | ring               |<--buf---|  N = 860 + CH   |       v
            +--------------------+  DIV5   +-----------------+   +-------+   UP/DN   +-------------+   +------+
                                                        REF -buf>|  PFD  |---------->| test switch |-->| pump |--> CP_OUT
                                                                 +-------+  TM_UP/DN +-------------+   +------+
                                                                                       TM_MEAS  |       |  ^ DUMP
                                                                                                v       |  |
                                                                                              TEST      +-> follower
 IBIAS --> pump bias (VBN, VBP) --> pump mirrors, follower tail
```

The prescaler is a ring of five dynamic inverters whose headers and footers the carrier gates, so the ring advances one stage each half period and divides by 5. A PMOS switch across one header lets that stage rise early, which removes two half periods and gives divide-by-4. The pump steers each 20 uA source either to CP_OUT or to a dump node that a five-transistor follower holds at the CP_OUT voltage, so there is no series switch in the pumping path.

## Results

Figures from the CI run of commit 03d2f55 (`.ci/run` on a clean clone with an empty HOME, which runs `signoff run` on each configuration in signoff/). The prescaler, pump and follower are simulated from their extracted layouts (capacitance only), and so are the kit's standard cells, from the kit's own layout. The PFD and the test switches are schematics. In that run test_current gave no figure at slow, 1.05 V, -40 C, where test_mode's operating point failed. Commit 88e8977 ramps test_mode's supplies from 0 V, and its row below comes from `signoff sim` of test_mode at the five corners on that commit. The planted pump fault was not caught in that run either, because the model bench's leakage deck found no operating point at slow, -40 C on the faulted pump. Commit 844c8c3 powers cp_leakage up from 0 V. Its row below comes from `signoff sim` at the five corners on that commit, and the model bench on the faulted copy was run again at slow, -40 C. Each result is the worst over the corners (and samples) that its row runs at.

| Row | Figure (bench) | Limit | Worst result | Where | Source |
|---|---|---|---|---|---|
| divide_860 | errors (path_860) | 0 | 0 | every corner | extracted core |
| divide_960 | errors (path_960) | 0 | 0 | every corner | extracted core |
| function_corners | charge_error_pct (path_960) | 15% | 4.82% | slow, 1.05 V, -40 C | extracted core |
| function_typical | charge_error_pct (path_915) | 15% | 2.00% | typical, 1.2 V, 27 C | extracted core |
| analog_power | analog_uw (path_915) | 300 uW | 141.05 uW | typical, 1.2 V, 27 C | extracted core |
| prescaler_mismatch | errors (prescaler_1g) | 0 | 0 | both slow corners, 30 samples each | extracted prescaler |
| prescaler_startup | errors (prescaler_start) | 0 | 0 | every corner | extracted prescaler |
| pump_mismatch | mismatch_pct (pump_dc) | 4% | -0.67% to 0.57% | slow -40 C and fast 85 C | extracted pump and follower |
| pump_mismatch_3sigma | mismatch_pct (pump_dc) | 6% | 2.19% | typical, mean plus 3 sigma of 30 samples | extracted pump and follower |
| net_charge | error_pct (pump_charge) | 15% | 6.07% | fast, 1.32 V, 85 C | extracted core |
| test_current | error_pct (test_mode) | 2% | 0.010% | fast, 1.32 V, 85 C | extracted core |
| follower_stability | phase_margin_deg (follower_loop) | 60 deg minimum | 88.7 deg | fast, 1.32 V, -40 C, 0.4 V | extracted pump and follower |
| prescaler_ripple (project) | ripple_margin_ps (prescaler_1g) | 0 ps minimum | 134.0 ps | slow, -40 C, 30 samples | extracted prescaler |
| prescaler_860 (project) | errors (prescaler_1g at 860 MHz) | 0 | 0 | every corner | extracted prescaler |
| prescaler_860_mismatch (project) | errors (prescaler_1g at 860 MHz) | 0 | 0 | fast, 1.32 V, 85 C, 30 samples | extracted prescaler |
| pump_startup (project) | up_ua (pump_start) | 18 to 22 uA | 18.68 to 20.27 uA | slow -40 C and fast 85 C | extracted pump and follower |
| charge_settled (project) | settled_pct (charge_settled) | 98% minimum | 99.26% | fast, 1.32 V, 85 C | extracted core |
| net_charge_mismatch (project) | error_pct (charge_mismatch) | 15% | 10.8% | typical, mean plus 3 sigma of 30 samples | extracted core |
| bias_loop_stability (project) | phase_margin_deg (bias_loop) | 60 deg minimum | 84.0 deg | slow, 1.05 V, 85 C, 0.3 V | extracted pump and follower |
| pfd_reset_delay (project) | reset_delay_ps (pfd_timing) | 250 to 1000 ps | 324 to 863 ps | fast -40 C and slow 85 C | schematic |
| pfd_skew (project) | skew_ps (pfd_timing) | 10 ps | -0.26 ps | slow, 1.05 V, 85 C | schematic |
| pfd_short_fb (project) | short_fb_left_frac (pfd_timing) | 0.1 | 3.8e-6 | fast, 1.32 V, 85 C | schematic |
| test_pins_idle (project) | idle_na (test_pins_idle) | 0.43 nA | 0.075 nA | fast, 1.32 V, 85 C | extracted core |
| pd_current_typical (project) | supply_na (pd_current) | 100 nA | 15.8 nA | typical, CK stopped low | extracted core, counters as kit cells |
| pd_current (project) | supply_na (pd_current) | 1 uA | 553 nA | fast, 1.32 V, 85 C, CK stopped high | extracted core, counters as kit cells |
| cp_leakage (project) | leak_na (cp_leakage) | 0.43 nA | 0.195 nA | fast, 1.32 V, -40 C, 0.4 V, power-down (commit 844c8c3, see below) | extracted core |
| wake_time (project) | wake_us (wake) | 10 us | 1 us (the first compare) | every corner | extracted core |
| arm_race (project) | error_pct (arm_race) | 15% | 5.80% | fast, 1.32 V, 85 C | extracted core |
| relock (project) | relock_us (model) | 50 us | 37.2 us (36.3 us on 844c8c3) | slow, 1.05 V, -40 C (slow and fast, 85 C on 844c8c3) | model, leakage from the extracted core |
| prescaler_division (prescaler alone) | errors (prescaler_1g) | 0 | 0 | every corner | extracted prescaler |
| pump_alone_mismatch (pump alone) | mismatch_pct (pump_alone) | 4% | 0.67% | slow, 1.05 V, -40 C | extracted pump |
| follower_alone_stability (follower alone) | phase_margin_deg (follower_alone) | 60 deg minimum | 88.9 deg | slow, 1.05 V, -40 C, 0.4 V | extracted follower |
| model_agreement | charge_error_pct (model) | 5% | 1.35% | fast, 1.32 V, 85 C | model against the extracted core |
| model_ideal_charge (project) | ideal_error_pct (model) | 15% | 6.12% | fast, 1.32 V, 85 C | model, parameters from the extracted core |
| hop_settling (stretch) | settle_us (model) | 500 us | 36.7 us | typical and fast | model, parameters from the extracted core |
| logic_bench | failures (counter_bench) | 0 | 0 | once | RTL around the model |
| logic_reset | unknown_outputs (counter_reset) | 0 | 0 | once | RTL |
| logic_setup_slack | setup_slack_ns (counter_flow) | 0 ns minimum | 0.538 ns | kit's slow Liberty, 5% derate | routed netlist |
| logic_hold_slack | hold_slack_ns (counter_flow) | 0 ns minimum | 0.112 ns | kit's fast Liberty, 5% derate | routed netlist |
| logic_route | route_violations (counter_flow) | 0 | 0 | once | routed layout |
| logic_gates (project) | gate_failures (counter_flow) | 0 | 0 | once | routed netlist in counter_bench |

Some budgets of the design are printed by the testbenches and gated by no row:

| Budget | Target | Result | Testbench |
|---|---|---|---|
| Absolute pump current at 0.35 V | within 1% of 20 uA | UP 19.26 to 20.53 uA, DN 19.38 to 20.47 uA (-3.7% at slow, -40 C to +2.6% at fast, 85 C), not met | pump_charge |
| REF to FB skew under mismatch | 10 ps | sigma 5.6 ps, -10.1 to 15.6 ps, 2 of 30 samples over 10 ps, not met | charge_mismatch |
| Divide-by-4 ripple | n(m+1) at 10% of VDD within 350 ps | 189 to 216 ps in 30 samples at each slow corner, 1000 MHz | prescaler_1g |
| Hold of n(m+1) in a divide-by-5 decision | no fall | at least 92.1% of VDD in 30 samples at 860 MHz, fast, 85 C, and 98.4% at the slow corners, 1000 MHz | prescaler_1g |
| DIV5 margin to the next decision half period | 1 ns | 1.30 ns (path_960, slow, -40 C, counters' delay 1.5 ns), 2.80 ns (path_860, slow, -40 C, 1 ps) | path_960, path_860 |
| Follower tail headroom at 0.4 V, 1.05 V, slow, -40 C | above zero | 33 mV idle | follower_loop |

The charge rows hold with the absolute current error. Extraction widened the spread of the +-500 ps charge error under mismatch (sigma 2.1% against 1.4% on the first schematic), because a few samples carry up to about 1 fC of fixed charge per compare, which doc/notes.md describes. The gates added to the PFD for the test pins changed the mismatch draws of the blocks after it, and the 3-sigma figure moved from 10.3% to 12.1% with them.

The prescaler divides correctly from a few MHz up to 1444 MHz at slow, -40 C and up to about 3.7 GHz at the fast corners, on nominal devices (`make prescaler-range`, runs/prescaler_range.md). At fast, 85 C its lowest correct carrier is 52 MHz, where the floating ring nodes leak away over a long half period.

The long runs of `make path-long` (runs/path_long.md, typical) cover two whole compare cycles at N = 860 and N = 960 with the carrier at N times the reference, on the extracted core and kit cells with the PFD and the test switches as schematics. They were run again on the circuits of commit 186b970, with the prescaler's keeper and the gated test pins. Both divide without error over 461 and 511 prescaler periods and three compares, with charge errors of 2.0% and 2.1% at about 2 ns of phase error.

In the CI run of commit 03d2f55 the prescaler, pump and follower configurations ended SIGNOFF PASS, and signoff/auric_pump.toml ended SIGNOFF FAIL on two items: test_current gave no figure at slow, 1.05 V, -40 C, and fault_circuit_pump was not caught because the faulted model bench found no operating point at that corner. Both testbenches now power up from 0 V (commits 88e8977 and 844c8c3): test_current reads 0.0001% to 0.010% and cp_leakage 0.0044 to 0.195 nA at the five corners, and the model bench on the faulted pump reads model_ideal_charge at 70.1% at slow, -40 C. The whole of CI has not been run again on those commits. signoff/pending is empty. The six planted faults are: fault_circuit_ring (a ring closed at the wrong stage), caught by prescaler_division with 10 errors; fault_layout (a modulus switch across the wrong header, drawn and netlisted alike), caught by LVS; fault_circuit_pump (an UP source with 6 fingers instead of 8), caught by model_ideal_charge at four corners in that run and at slow, -40 C since; fault_pfd_force (TM_UP and TM_DN taken to the PFD's output gates without TM_MEAS), caught by test_pins_idle; fault_logic (the swallow count taken as N mod 4), caught by logic_bench; and fault_pd_switches (the test switches' PD input tied to VSS in the charge path), caught by cp_leakage at 0.82 nA at fast, 85 C. The CI run took 40.8 minutes on 8 cores with nothing else running, against the 30-minute aim. The benches of signoff/auric_pump.toml took 242 CPU-minutes of it, the largest shares being pd_current (38 CPU-minutes, 249 kit cells as transistors for 20 us), path_960 and path_860 (33 and 32), the model bench (27) and prescaler_1g (26), and the planted faults took 8 minutes.

runs/crossed_corners.md records one run of each block's shortest testbench (prescaler_1g, pfd_timing, pump_dc, pump_start, test_mode, follower_loop and bias_loop) at ten crossings of the specification's ranges that the locked corners leave out: slow devices at 1.32 V and -40 C, fast devices at 1.05 V and 85 C, slow devices with best-case passives and fast devices with worst-case passives at both temperatures, and the skewed sf and fs corners at 1.05 V, -40 C and at 1.32 V, 85 C. The prescaler runs there at 860 and at 1000 MHz. `make crossed` renews it. Every block works and meets its rows there. The widest figures are a pump mismatch of 0.74% (fast devices, worst-case passives, 85 C), a divide-by-4 ripple margin of 139 ps (slow devices, best-case passives, -40 C, both carriers), 84.4 degrees in the bias loop and 18.63 uA at pump start-up (slow devices, best-case passives, -40 C). test_mode needed a smaller gmin to find its operating point at sf, 1.05 V, -40 C (doc/notes.md, Testbenches).

The [datasheet](doc/datasheet.md) describes the macro for a designer who integrates it, with the table of every row over the corners and its curves.

## Counters

The pulse-swallow counters (rtl/swallow_counters.sv) run on the buffered prescaler output PO. At each reload they load the swallow count S and the main count M from one channel word, hold DIV5 high for the first S prescaler periods and low for the rest of the M periods, and raise FB for the first period of each compare, so that N = 4M + S with S = ((N - 1) mod 4) + 1.

CH is asynchronous to PO. It passes a two-stage synchroniser, and a synchronised word is taken at the reload only once it has held for two PO edges, so a new word acts on the first reload at least three PO edges after it changes. RESETN and PD clear the counters at once and are released in step with PO through two flip-flops. DIV5 then stays low for three more PO edges (at least 12 carrier cycles) while the ring flushes in divide-by-4.

After a release of RESETN, PD or HOLD the counters wait with DIV5 and FB low for the next rising REF edge, which they take through a two-stage synchroniser (REF inverted, so that a synchroniser that was just cleared reads REF as high and a release while REF is high gives no edge). They start a compare two PO edges after the sampling edge, with the first main count two periods short, so that the first compared FB edge lands at most one PO period after its REF edge. ARM rises two PO edges after that FB edge, never on an edge where FB moves, and HOLD, PD and RESETN clear it at once. LOCK samples the OR of UP and DN through its own two-stage synchroniser and rises after 32 consecutive compares in which the OR was never seen high at two successive PO edges.

| Register | Bits | Use |
|---|---|---|
| reset_sync | 2 | Release of RESETN and PD |
| hold_sync | 2 | Release of HOLD |
| ch_meta, ch_sync, ch_last | 7 each | Channel synchroniser, and the word one edge earlier |
| ref_low_meta, ref_low_sync, ref_low_last | 1 each | REF synchroniser (inverted) and edge detector |
| updn_meta, updn_sync, updn_last | 1 each | Synchroniser of the OR of UP and DN, and its value one edge earlier |
| running | 1 | A compare has started since the release |
| word | 7 | Channel word of the current compare |
| main_left | 8 | Prescaler periods left in the compare |
| swallow_left | 3 | Divide-by-5 periods left |
| flush | 2 | Ring flush after reset |
| compared, compare_dirty | 1 each | The current compare is armed, and the OR was seen at two successive edges in it |
| clean_compares | 6 | Consecutive clean compares, up to 32 |
| div5, fb, arm, lock | 1 each | Outputs |

Two Icarus testbenches in bench/counter/ check the logic, and each is a command bench with a row at typical:

| Testbench | What it does | Figure |
|---|---|---|
| counter_bench | Runs the counters with a behavioural divide-by-4/5 prescaler and the real-number compare model, with the carrier at N times the 1 MHz reference. It covers every N from 860 to 960, words above 100, channel changes at the reload edge, up to four edges before it, in bursts one edge apart and at random moments, and RESETN asserted in mid-count. Each compare is checked for its modulus, its S leading divide-by-5 periods and its FB pulse, DIV5 must never change inside the prescaler's decision half period (with 1.5 ns from PO to DIV5), DIV5 must stay low for at least 8 carrier cycles after reset, and once the count has settled the model's charge per compare must not move by more than 2 fC. HOLD and PD are asserted and released at random moments against PO and REF (some released while REF is high), with the wake sequence of PD falling under HOLD: ARM must fall at once, never rise on an edge where FB moves, and rise before the next REF edge, and the first compare's phase error must stay within one PO period. LOCK is swept with static phase errors of -12 to +12 ns at carriers of 860 and 1000 MHz: high after 32 compares within +-4 ns, cleared at 12 ns, low while ARM is low | failures |
| counter_reset | Starts with every register unknown, asserts RESETN with the clock stopped, clocks the counters in reset and releases it between edges, then runs two compares | unknown_outputs |

`make flow` (flow/counter_flow.py) takes the counters through the kit's stock OpenROAD flow with the constraints of flow/constraint.sdc: PO at 4 ns (1 GHz divided by 4), DIV5 due 1.5 ns after the clock pin, and CH and RESETN false paths into their synchronisers. It times the routed layout with its extracted parasitics in one OpenROAD session for each of the kit's slow and fast Liberty corners, with a derate of 0.95 early and 1.05 late, and then runs counter_bench on the routed netlist. In the CI run the 45 flip-flops routed with no violation, the worst setup slack was 0.636 ns (slow) and the worst hold slack 0.114 ns (fast), and the clock-to-DIV5 delay at the slow corner was 0.864 ns, which leaves about 0.6 ns of the 1.5 ns budget for the macro's DIV5 buffer. The flow takes about 2.5 minutes on 2 cores.

`make counter` runs both on the RTL. `make counter-gates` maps the counters to the kit's cells with yosys at the typical Liberty and runs both on that netlist. To run them on another gate-level netlist of swallow_counters, use `python3 bench/counter/run.py counter_bench --netlist FILE`, and to change the delay from the counters' clock to DIV5 (1.5 ns by default), add `--div5-delay NS`.

## Layout

The core (prescaler, pump and follower) is drawn by one short KLayout Python script a cell in layout/, from the kit's PCells, with every wire placed by the script. `make layout` writes build/gds/CELL.gds. Each drawn cell has its own sign-off configuration (signoff/prescaler.toml, signoff/pump.toml, signoff/follower.toml) that checks DRC in the kit's deck, LVS against the cell's schematic (build/netlist/lvs/CELL.spice) and one row on the extracted cell alone. signoff/auric_pump.toml simulates the extracted netlists of all three cells (capacitance only) in every row, with the kit's standard cells extracted from the kit's layout. The PFD and the test switches stay schematic.

| Cell | Size | Area | Matching and placement |
|---|---|---|---|
| prescaler | 29.93 x 7.64 um | 229 um2 | The five stages in ring order along one CK spine, ring inputs of 4.17 to 4.18 um, the modulus switch beside the header of stage 2, the keeper of n2 in stage 3's NMOS row, PO kept off n1 to n3, DIV5 crossing only n2's wire on Metal3 to the keeper's select device, and the PO tap's PD gate beside its first inverter |
| pump | 128.68 x 49.51 um | 6371 um2 | NMOS mirror (3.5/4 um units) and PMOS mirror (6/3 um units) each in one common-centroid row with dummies, the replica and the pumping devices interleaved, the sense pair ABBA in its own well, switches at the centre, SD's track between SENSE and CP_OUT |
| follower | 83.85 x 53.40 um | 4478 um2 | Input pair ABBA in its own well tied to TAIL with dummies, NMOS mirror ABBA with dummies, tail above the pair, the 4 pF MIM beside the output |

![prescaler layout](doc/layout_prescaler.png)

![pump layout](doc/layout_pump.png)

![follower layout](doc/layout_follower.png)

The pictures are made by `make layout-png` (tools/layout_png.py) from the GDS of `make layout`.

## Getting started

You need the tools of this machine: ngspice 45 with Verilator cosimulation, xschem, Verilator, Icarus Verilog, KLayout, Magic and Netgen, the IHP SG13G2 PDK under `$PDK_ROOT` (default /opt/pdk), and the sign-off command `signoff`, which the project needs and does not contain. Two commands do all the set-up:

| Command | What it does |
|---|---|
| `make path` | Builds the netlists, the counters and the three drawn cells, then runs the whole path at typical with N = 915 and prints division errors, the compare's charge error and the analog power (about 8 minutes in a fresh clone) |
| `make test` | What CI runs: builds everything, runs the tests of the measurement scripts and of the Makefile's README targets, runs `signoff run` on every configuration in signoff/, prints signoff/pending and the CPU time of each bench |

`make datasheet` runs the datasheet's testbenches into build/datasheet/, draws its curves into doc/ (it installs matplotlib into build/venv) and writes doc/datasheet.md from the values of the last `signoff run` of each configuration (SIGNOFF_OUT and RUN name another run). `make crossed` runs the crossed corners. `make flow` takes the counters through the kit's OpenROAD flow into build/flow/ (about 2 minutes on 2 cores) and prints their worst setup and hold slack over the slow and fast corners, the routing violations and the clock-to-DIV5 delay. `make layout` draws the three core cells into build/gds/, and `make layout-png` renews the pictures in doc/. `make path-long` runs two whole compare cycles at N = 860 and N = 960 at typical (about an hour of CPU each) and writes its table to runs/path_long.md. `make prescaler-range` sweeps the carrier of the extracted prescaler from 1 to 6000 MHz at each corner on nominal devices (about 35 CPU-minutes) and writes the lowest and highest correct carrier to runs/prescaler_range.md.

The last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, and SIGNOFF FAIL or ERROR stops CI.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA | supply | Analog blocks, 1.05 to 1.32 V |
| VDDD | supply | Standard cells and counters, same range |
| VSS | ground | |
| CK | input | Carrier, 860 to 1000 MHz, rail to rail, at most 30 fF of load |
| REF | input | 1 MHz reference |
| IBIAS | input | 10 uA from the bench, sunk through about 20 kOhm of rppd into an NMOS diode. The pin sits 0.46 to 0.61 V above VSS over the corners, about 0.2 V above the diode. In power-down a switch shunts it to VSS (about 7 to 10 mV with 10 uA flowing), so a bias source that keeps running costs only its own current |
| RESETN | input | Active low. Holds the counters, forces divide-by-4 and holds the PFD in reset |
| CH6 to CH0 | input | Channel word, N = 860 + CH. Words above 100 give N = 960 |
| TM_UP, TM_DN | input | Static. While TM_MEAS is high, force the UP or DN current on. They do nothing while TM_MEAS is low |
| TM_MEAS | input | Static. Steers the pumping legs to TEST instead of CP_OUT, points the pump's replica at TEST and holds the PFD in reset |
| PD | input | Power-down, active high, asynchronous. Overrides every other input (see Modes) |
| HOLD | input | Active high, asynchronous. Holds the PFD in reset while the bias and the prescaler keep running, and resumes the compare aligned to REF when it falls (see Modes) |
| LOCK | output | Kit cell on VDDD. High after 32 consecutive compares within the lock window, low while the PFD is held |
| CP_OUT | analog | Pump output, 0.3 to 0.4 V |
| TEST | analog | Test pin. In normal operation tie it to VSS or leave it open |

## Modes

PD powers the macro down, and HOLD pauses the compare while the bias and the prescaler keep running. Both act at once and asynchronously, and PD overrides every other input.

| PD | TM_MEAS | HOLD | RESETN | Mode |
|---|---|---|---|---|
| 1 | x | x | x | power-down: REF and FB stopped at the input gates, the counters' rail cut and drained, their outputs forced (DIV5 high, FB, ARM and LOCK low), IBIAS shunted, the pump's bias off, all four steering switches open with SU at VSS, SD at VDDA and DUMP at VSS, the sense select open |
| 0 | 1 | x | x | test |
| 0 | 0 | 1 | x | hold: PFD in reset, both sources on DUMP, the counters waiting with DIV5 low |
| 0 | 0 | 0 | 0 | reset |
| 0 | 0 | 0 | 1 | run |

When PD, HOLD and RESETN release, the counters start the first compare on the next rising REF edge, with their synchroniser's latency taken off its count, and raise ARM to let the PFD run two PO edges after that compare's FB edge. The PFD releases its reset through a delay of its own, so an FB edge that comes with ARM is ignored. To wake, you lower PD with HOLD high, start the carrier, wait the wake time and lower HOLD. The datasheet's Modes section gives the procedure, the LOCK window and the mode figures.

In power-down DIV5 is forced high, not low. With DIV5 low and CK stopped high the prescaler's modulus stage becomes a static inverter whose input floats near mid-rail, and it drew 148 nA at typical and 3.1 uA at fast, 85 C (doc/notes.md, Modes). The test switches take PD too, which the macro's plan did not list, so that the pump can hold SU and SD on opposite rails.

## Test mode

To measure the pump current on a tester, set TM_MEAS high, set TM_UP or TM_DN high, and hold TEST at the output voltage (0.35 V). The forced current at TEST then equals the pumping current at CP_OUT within 2%. TM_MEAS holds both PFD flip-flops in reset whatever RESETN does, so REF may keep running, and while it is high the pump's replica senses TEST instead of CP_OUT. CP_OUT stays on the on-chip loop filter, which the tester can't reach, and it may be discharged. The test_mode testbench runs exactly this case (RESETN high, REF running at 1 MHz, CP_OUT on the discharged filter) against the pumping currents that the PFD itself sets with CP_OUT held at 0.35 V: one REF edge with FB low for UP, and one FB edge with REF low for DN, after RESETN is released.

TM_UP and TM_DN pass a gate with TM_MEAS in the PFD, so a test pin left high can't take over the loop. The test_pins_idle testbench holds both pins high with TM_MEAS low and reads the current into CP_OUT held at 0.35 V, with RESETN released and with RESETN held low.

| TM_MEAS | TM_UP | TM_DN | Current at TEST |
|---|---|---|---|
| 0 | x | x | none; the pump works into CP_OUT, and TM_UP and TM_DN are ignored |
| 1 | 1 | 0 | forced UP current, sourced |
| 1 | 0 | 1 | forced DN current, sunk |
| 1 | 1 | 1 | both, about zero net |

## Model

model/compare_model.sv is a real-number SystemVerilog model of the compare. REF sets UP and FB sets DN, the side that the skew makes later waits T_SKEW, and both clear T_RESET after the later one is set. The output charge grows at the UP current while UP is set, falls at the DN current while DN is set and moves at I_LEAK all the time, and each compare adds the fixed charge of its sign as it clears. Each current is I_UP + G_UP (V_OUT - 0.35 V) or I_DN + G_DN (V_OUT - 0.35 V), so the model follows the output voltage. model/synth_loop.sv closes a loop around it: the loop filter as its three state equations (the values of spice/loop_filter.spice), a VCO of 903 to 928 MHz over 0.3 to 0.4 V, a divide-by-N and a 1 MHz reference.

The model bench (bench/model/model_bench.py) takes every parameter from block runs at the same corner and then judges the model on compares that fed none of them, so model_agreement is a prediction. The judged compares are +-1, +-2, +-5, +-20 and +-200 ns, each with CP_OUT held at 0.3, 0.35 and 0.4 V, 30 in all. The model runs in Icarus on the phase errors of the transistor runs, measured at REF_B and FB_B at VDD/2, and each compare's charge is taken from 1 ns before its earlier edge to 80 ns after its later one, in the transistors and in the model alike. Every transistor run starts with RESETN low. The bench prints the worst error with the compare and output voltage that gave it, and then hops the loop. To run one corner, type:

    signoff sim signoff/auric_pump.toml model --corner typ_1p20V_27C --out build/model-typ

| Parameter | Block run |
|---|---|
| I_UP, I_DN, G_UP, G_DN | DC run of the pump with the follower on DUMP, one source steered to CP_OUT, at 0.3, 0.35 and 0.4 V. G is the chord from 0.3 to 0.4 V |
| I_LEAK | The same DC run with both sources on DUMP, at 0.35 V |
| T_RESET, T_SKEW | A compare with REF and FB in step on the charge path at 0.35 V, timed at the PFD's outputs: the width of the later pulse, and the delay from FB_B to DN less the delay from REF_B to UP |
| Q_FIXED_UP, Q_FIXED_DN | Charge of a +500 ps and a -500 ps compare at 0.35 V, less the model's current terms |

The project row model_ideal_charge holds the model's own +-500 ps charge to the 15% of net_charge, so that a pump fault which the model follows faithfully still fails a row.

The loop starts with every filter capacitor at 0.35 V (915.5 MHz) and must lock to channel 915 before the hop, which sets N to 916 at 400 us. settle_us is the time from the hop until the VCO frequency, sampled every 100 ns, stays within 10 kHz of 916 MHz up to 1000 us. lock_us is the same for 915 MHz from time zero, and the bench fails if the loop is not locked at the hop.

bench/model/relock_tb.sv puts the locked loop to sleep for 1 ms: the compare is held in reset, the divider stops and the filter takes the power-down leakage that the bench measures at the same corner. On waking, the divider either restarts on the next REF edge with the first FB edge one PO period late, as the counters do (relock_us), or resumes from one of five phases of its count (relock_unaligned_us, the worst). Each is the time until the VCO stays within 10 kHz of its channel.

REF-leading compares still lose a little charge that the model does not carry (0.7 to 1.1 fC at +5 ns and 1.3 to 2.4 fC at +20 ns). While UP pumps, the follower feeds the idle DN sink alone and DUMP sags, SD follows it through the DN dump switch, and when DN switches to CP_OUT the charge that raises SD again comes from CP_OUT. The follower's 4 pF compensation capacitor halves the sag against the first 2 pF, and doc/notes.md (Model) gives the trace.

These figures come from the model bench in the CI run of commit 03d2f55. The pump, the follower and the kit's cells are extracted, and the PFD and the test switches are schematics.

The loop locks to channel 915 in 151 to 160 us at every corner. G_UP and G_DN are given as the change of the current per 100 mV of output. I_SLEEP is the power-down leakage into CP_OUT at 0.35 V (cp_leakage's deck, the larger of its two power-down cases), on which the loop sleeps 1 ms before it relocks.

| Corner | I_UP | I_DN | G_UP | G_DN | T_RESET | T_SKEW | Q_FIXED_UP | Q_FIXED_DN | I_LEAK | charge_error_pct (worst compare) | ideal_error_pct | settle_us | I_SLEEP | relock_us, aligned and not |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical, 1.2 V, 27 C | 20.054 uA | 20.061 uA | 2.97% | 3.29% | 504.0 ps | -0.14 ps | 0.043 fC | -0.117 fC | 15.1 pA | 1.09% (+2 ns, 0.4 V) | 1.52% | 36.7 | -103 pA | 36.2, 280.4 |
| slow, 1.05 V, -40 C | 19.259 uA | 19.382 uA | 2.47% | 2.66% | 862.7 ps | -0.13 ps | 0.341 fC | 0.243 fC | 4.7 pA | 0.91% (+2 ns, 0.3 V) | 4.42% | 35.8 | -0.9 pA | 37.2, 299.2 |
| slow, 1.05 V, 85 C | 19.753 uA | 19.819 uA | 2.02% | 2.50% | 867.0 ps | -0.16 ps | 0.226 fC | 0.121 fC | 19.6 pA | 0.77% (+5 ns, 0.3 V) | 1.53% | 35.8 | -36.0 pA | 36.3, 280.1 |
| fast, 1.32 V, -40 C | 20.271 uA | 20.228 uA | 3.65% | 3.85% | 325.6 ps | -0.07 ps | -0.010 fC | -0.240 fC | 34.9 pA | 1.33% (+2 ns, 0.4 V) | 3.39% | 36.7 | -13.3 pA | 36.3, 281.2 |
| fast, 1.32 V, 85 C | 20.539 uA | 20.463 uA | 2.72% | 3.03% | 358.9 ps | -0.04 ps | -0.080 fC | -0.414 fC | 75.0 pA | 1.35% (+2 ns, 0.4 V) | 6.12% | 36.7 | -19.6 pA | 36.3, 284.4 |

On commit 844c8c3, whose leakage deck powers up from 0 V, the model bench at the five corners (`signoff sim`) takes I_SLEEP of -60 to -190 pA and gives relock_us of 34.3 to 36.3 us, with the other figures of the table unchanged.

Without the aligned resume the relock time is the worst of five starting phases of the divider (0.1 to 0.9 of its count), and the slow, -40 C figure sits at the end of the 300 us window. At typical I_SLEEP is the decaying current of the follower's inner nodes after DUMP is clamped (doc/notes.md, Modes), so the drift that the model takes for the whole millisecond (0.48 mV) is larger than the settled leakage gives.

I_LEAK is taken with TEST at 0.35 V. With TEST at VSS the sense select's guard keeps the TEST side's leakage off CP_OUT (test_pins_idle reads 0.075 nA at fast, 85 C).

## Where things are

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells: prescaler, pfd, test_switch, pump, follower, and the counters' supply header (counter_header) |
| spice/ | The macro (auric_pump.spice) with its mode gates, its compare and charge path, the counters' cosimulation, and the loop filter |
| rtl/ | The pulse-swallow counters and their cosimulation wrapper |
| flow/ | The counters' design files for the kit's OpenROAD flow, their constraints and the flow script |
| bench/ | ngspice testbenches, one for each figure, and their Python post scripts. bench/counter/ holds the counters' Icarus testbenches and their runner |
| layout/ | KLayout scripts of the drawn cells: prescaler, pump, follower |
| model/ | The real-number model of the compare and its synthesizer loop |
| signoff/ | The sign-off configurations (the macro and the three drawn cells), the locked limits and the pending list |
| tests/ | Tests of the measurement scripts, their inputs (tests/cases/) and the planted faults (tests/faults/) |
| tools/ | Bench timing, the long-run and crossed-corner tables, the datasheet's table and curves, and the layout pictures |
| doc/ | The datasheet (generated from doc/datasheet.in.md by tools/datasheet.py) and its curves, the design review table, design notes and layout pictures |
| runs/ | Recorded results of the long runs and of the crossed corners |
