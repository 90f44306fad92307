# auric_pump datasheet

auric_pump is the feedback path of a 915 MHz ISM-band integer-N synthesizer, delivered as a hard macro on IHP SG13G2. It divides the VCO's carrier by N = 860 to 960, compares the divided edge with a 1 MHz reference and delivers 20 uA pulses of charge into the loop filter. You connect a VCO that spans the band, a reference, a bias current and a loop filter, and program the channel with a 7-bit word. A test mode lets a production tester measure the pump current at a test pin.

## Block diagram

```
            +--------------------+   PO    +-----------------+   FB
 CK ------->| prescaler /4 or /5 |--buf--->| swallow counters|--buf--+
            | five-stage dynamic |         | N = 860 + CH    |       |
            | ring               |<--buf---|                 |       v
            +--------------------+  DIV5   +-----------------+   +-------+   UP/DN   +-------------+   +------+
                                                        REF -buf>|  PFD  |---------->| test switch |-->| pump |--> CP_OUT
                                                                 +-------+  TM_UP/DN +-------------+   +------+
                                                                                       TM_MEAS  |       |  ^ DUMP
                                                                                                v       |  |
                                                                                              TEST      +-> follower
 IBIAS --> pump bias (VBN, VBP) --> pump mirrors, follower tail
```

The prescaler is a ring of five dynamic inverters whose header and footer switches the carrier gates, so it divides by 5. A PMOS switch across one header removes two half periods and gives divide-by-4. The pulse-swallow counters run on the prescaler output (PO) and select divide-by-5 for the first S prescaler periods of each compare and divide-by-4 for the rest, so that N = 4M + S. FB marks the start of each compare.

The PFD is tri-state. REF and FB reach it through identical kit buffers and input stages, and a reset-delay path keeps both outputs on for a short overlap so that small phase errors still give charge. The pump steers a 20 uA source and a 20 uA sink either to CP_OUT or to a dump node that a five-transistor follower holds at the CP_OUT voltage, so no series switch sits in the pumping path and the sources see the same drain voltage whether they pump or not.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA | supply | Analog blocks |
| VDDD | supply | Standard cells and counters |
| VSS | ground | |
| CK | input | Carrier from the VCO buffer, rail to rail |
| REF | input | 1 MHz reference |
| IBIAS | input | Bias current of 10 uA, fed into the pin and sunk through about 20 kOhm of rppd by an NMOS diode (see Bias). Shunted to VSS in power-down |
| RESETN | input | Active low. Clears the counters, forces divide-by-4 and holds the PFD in reset |
| CH6 to CH0 | input | Channel word, N = 860 + CH. Words above 100 give N = 960 |
| TM_UP, TM_DN | input | Static. Force the UP or DN current on while TM_MEAS is high, and do nothing while it is low |
| TM_MEAS | input | Static. Test mode: steers the pump to TEST and holds the PFD in reset |
| PD | input | Power-down, active high, asynchronous. Overrides every other input (see Modes) |
| HOLD | input | Active high, asynchronous. Pauses the compare while the bias and the prescaler keep running, and resumes it aligned to REF (see Modes) |
| LOCK | output | Kit cell on VDDD. High after 32 consecutive compares within the lock window, low while the compare is paused or reset |
| CP_OUT | analog | Pump output into the loop filter |
| TEST | analog | Test pin. In normal operation tie it to VSS or leave it open |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA, VDDD | 1.05 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 85 | C |
| Carrier frequency at CK | 860 | 915 | 1000 | MHz |
| Carrier edges, through the source's 1 kOhm | | 40 | | ps |
| Load presented at CK | | | 30 | fF |
| Reference frequency | | 1 | | MHz |
| Reference edges, through the source's 1 kOhm | | 200 | | ps |
| IBIAS | | 10 | | uA |
| CP_OUT | 0.3 | 0.35 | 0.4 | V |

The whole-path testbenches run with the third-order passive loop filter of spice/loop_filter.spice, built from the kit's rppd and cap_cmim: R1 = 56 kOhm in series with C1 = 200 pF, C2 = 12 pF at CP_OUT, and R3 = 20 kOhm with C3 = 3 pF to the VCO's tuning node. With 20 uA, N = 915 and a VCO that spans 25 MHz over 0.3 to 0.4 V, its open-loop gain, computed from these values, crosses unity at 46 kHz with 59 degrees of phase margin.

## Bias

IBIAS feeds about 20 kOhm of rppd before the NMOS diode that sets VBN, and the same pin drives the gate of the start-up floor device. The pin therefore sits about 0.2 V above VBN. Your bias source must keep its output impedance high up to the pin voltage of the table below. The pumping current follows IBIAS almost in proportion.

| Corner | V(IBIAS) | V(IBIAS) - V(VBN) | UP current per IBIAS, %/% | DN current per IBIAS, %/% |
|---|---|---|---|---|
| typical, 1.2 V, 27 C | 0.531 V | 205 mV | 0.967 | 0.967 |
| slow, 1.05 V, -40 C | 0.608 V | 223 mV | 0.972 | 0.972 |
| slow, 1.05 V, 85 C | 0.570 V | 227 mV | 0.968 | 0.964 |
| fast, 1.32 V, -40 C | 0.495 V | 183 mV | 0.966 | 0.969 |
| fast, 1.32 V, 85 C | 0.455 V | 186 mV | 0.958 | 0.959 |

These figures come from pump_dc at 0.35 V output with 10 uA of bias, in the CI run of commit 186b970 (extracted pump and follower). The sensitivity is taken from the currents at 9, 10 and 11 uA.

## Prescaler range

The extracted prescaler divides correctly over a band much wider than the specified 860 to 1000 MHz. The range below was found on nominal devices by `make prescaler-range` on commit a99048c, whose prescaler is the one delivered, and is recorded in runs/prescaler_range.md. The upper end is set by the divide-by-4 ripple, and the lower end by leakage from the floating ring nodes over a long half period.

| Corner | Lowest correct carrier | Highest correct carrier |
|---|---|---|
| typical, 1.2 V, 27 C | 2.2 MHz | 2556 MHz |
| slow, 1.05 V, -40 C | 1 MHz or lower (the lowest run) | 1444 MHz |
| slow, 1.05 V, 85 C | 1.7 MHz | 1556 MHz |
| fast, 1.32 V, -40 C | 1 MHz or lower (the lowest run) | 3778 MHz |
| fast, 1.32 V, 85 C | 52 MHz | 3667 MHz |

## Programming and reset

The channel word sets N = 860 + CH. CH is asynchronous to the carrier. The counters pass it through a two-stage synchroniser and take a word at the reload only once it has held for two PO edges, so a new word takes effect at the first reload that comes at least three PO edges (12 carrier cycles) after it changes, and a compare never mixes S and M from two words. You can change CH at any time.

While RESETN is low the counters are cleared, DIV5 is low and the PFD is held in reset. RESETN is released in step with PO, and DIV5 stays low for three more PO edges so that the ring flushes any wrong state in divide-by-4. The counters then wait for the next rising REF edge and start the first compare aligned to it, as after a hold (see Modes). Release RESETN only when the carrier runs, because the ring advances only with CK.

## Modes

A radio that duty-cycles its synthesizer keeps the loop filter's charge while the synthesizer sleeps, and resumes the compare without a phase step. PD and HOLD give both.

| PD | TM_MEAS | HOLD | RESETN | Mode | What the macro does |
|---|---|---|---|---|---|
| 1 | x | x | x | power-down | The PFD is held in reset and REF and FB are stopped at the macro's input gates. The counters' supply is cut by a header, and DIV5 (high), FB, ARM and LOCK (low) are forced on the unswitched side. IBIAS is shunted to VSS, VBN held at VSS and VBP at VDDA, so the pump, its replicas and the follower draw no current. The four steering switches are open, SU is held at VSS and SD at VDDA, DUMP is held at VSS and the sense select is opened, so CP_OUT sees only reverse-biased off devices |
| 0 | 1 | x | x | test | The PFD is held in reset, the pumping legs and the replica are on TEST, and TM_UP and TM_DN force the currents (see Test mode) |
| 0 | 0 | 1 | x | hold | The PFD is held in reset, so both sources stay on DUMP and CP_OUT holds the filter. The bias, the follower and the prescaler keep running, and the counters wait with DIV5 low |
| 0 | 0 | 0 | 0 | reset | The counters are cleared with DIV5 low and the PFD is held in reset |
| 0 | 0 | 0 | 1 | run | The loop runs |

HOLD and PD take effect at once, without the carrier. When both are low again (and RESETN is high), the counters take the next rising REF edge through a two-stage synchroniser on PO, start a compare on it with the synchroniser's latency taken off the first count, and release the PFD (ARM) two PO edges after that compare's FB edge. The first compare after a hold therefore sees a phase error of at most one PO period (4.0 to 4.65 ns) plus the VCO's drift, instead of anything up to a reference period. The PFD ignores an FB edge that comes with its release, because the release passes a delay of 0.54 to 1.6 ns inside the PFD while the reset acts at once.

To sleep and wake:

1. Raise HOLD, then PD. You may stop the carrier, high or low, once PD is high.
2. To wake, lower PD with HOLD still high, and start the carrier.
3. Wait the wake time, then lower HOLD. The loop relocks from the first compare on REF.

The counters lose their state while their supply is cut. PD holds their reset until their rail is back and releases it in step with PO, as RESETN does, so the channel word must be applied again only if it changed. LOCK is low in power-down and in hold.

LOCK samples the OR of UP and DN with PO through a two-stage synchroniser. A compare in which it is seen high at two successive PO edges clears LOCK and restarts a count of 32 compares, after which LOCK rises. Because the OR pulse starts at a fixed point against PO and the PO periods after a reload differ, the window is lopsided: LOCK stays high for phase errors within +-4 ns and clears beyond +-12 ns. In the counters' testbench it clears from 5 ns with REF leading and from 10 to 11 ns with REF lagging, at carriers of 860 and 1000 MHz.

The mode figures below come from the CI run of commit 03d2f55 on a clean clone (extracted prescaler, pump and follower, schematic PFD and test switches, the counters as their kit-cell netlist in pd_current and as RTL elsewhere). Each is the worst over the five corners unless it says otherwise.

| Figure | Row and limit | Result |
|---|---|---|
| Current from VDDA and VDDD in power-down, CK stopped high or low, REF running, 15 to 20 us after a power-up into power-down | pd_current_typical, at most 100 nA at typical | 15.8 nA (CK stopped low; 15.7 nA stopped high) |
| | pd_current, at most 1 uA at every corner | 553 nA at fast, 1.32 V, 85 C with CK stopped high (33 nA at slow, 85 C, 19 nA at fast, -40 C, 0.55 nA at slow, -40 C) |
| V(IBIAS) in power-down with 10 uA flowing | printed by pd_current | 5.4 mV (fast, -40 C) to 10.2 mV (slow, 85 C) |
| Current into CP_OUT at 0.3 and 0.4 V, 6 to 10 us after a power-up, power-down with DUMP started at VSS or VDDA, and hold | cp_leakage, at most 0.43 nA (2 mV/ms on 215 pF) | 0.195 nA in power-down (fast, -40 C, 0.4 V) and 0.170 nA (typical, 0.4 V), still decaying from the power-up; 0.090 nA in hold (fast, 85 C, 0.3 V). Commit 844c8c3, `signoff sim` at the five corners |
| Wake: from PD falling to the first +-5 ns compare within 2% of the steady one, compares every 1 us | wake_time, at most 10 us | 1 us at every corner: the first compare is within 0.03% of the steady one. VBN and VBP settle within 1 mV in about 230 ns at slow, -40 C |
| First compare after ARM rises with an FB edge at -100, 0 or +100 ps, +-500 ps | arm_race, at most 15% | 1.5% (typical) to 5.8% (fast, 85 C), the same as without the release |
| Relock within 10 kHz after 1 ms asleep on the measured leakage, model | relock, at most 50 us | 36.2 to 37.2 us with the aligned resume (34.3 to 36.3 us on commit 844c8c3, on the leakage after a power-up); 280 to 299 us without it (the worst of five starting phases) |

## Test mode

To measure the pump current on a tester:

1. Set TM_MEAS high. The PFD is held in reset whatever RESETN and REF do.
2. Hold TEST at 0.35 V with the tester's source and measure its current.
3. Set TM_UP high for the UP current (sourced into TEST), or TM_DN high for the DN current (sunk from TEST).

The forced current equals the pumping current at CP_OUT within 2%. While TM_MEAS is high the pump's replica senses TEST instead of CP_OUT, so CP_OUT may stay on the discharged loop filter.

TM_UP and TM_DN are gated by TM_MEAS inside the PFD, so a test pin that is left high in normal operation does not pump. With both pins high and TM_MEAS low, the current into CP_OUT stays below the test_pins_idle limit of 0.43 nA (2 mV/ms on the loop filter) whether RESETN is high or low. That figure is taken with TEST tied to VSS, the worst case for the off switch that joins TEST to the pump's sense node. A guard ties the middle of that switch to DUMP, so the current stays at 0.075 nA at fast, 1.32 V, 85 C (CI run of commit 03d2f55).

| TM_MEAS | TM_UP | TM_DN | Current at TEST |
|---|---|---|---|
| 0 | x | x | none, the pump works into CP_OUT and TM_UP and TM_DN are ignored |
| 1 | 1 | 0 | forced UP current, sourced |
| 1 | 0 | 1 | forced DN current, sunk |
| 1 | 1 | 1 | both, about zero net |

## Timing

| Item | Value |
|---|---|
| PO to the counters' clock | at most 300 ps, kit buffer with the counters' clock load |
| Counters' clock to DIV5 | at most 1.5 ns at the kit's slow Liberty with 5% derate. DIV5 acts on the next prescaler period, and must settle 1 ns before the next decision half period |
| REF to FB skew at the PFD | at most 10 ps for coincident edges |
| PFD reset delay | 250 ps to 1 ns over corners |
| Phase error | time between the REF and FB crossings of VDD/2 at the PFD's pins |

## Characteristics

{{results}}

The rows come from `signoff run signoff/auric_pump.toml` and hold at the five corners typ_1p20V_27C, slow_1p05V_m40C, slow_1p05V_85C (slow devices, worst-case passives), fast_1p32V_m40C and fast_1p32V_85C (fast devices, best-case passives), unless the description names fewer. Extracted cells are simulated from their drawn layouts with capacitance only. The PFD and the test switches are schematics.

## Curves

Each curve was made by `make datasheet` on commit 844c8c3, which runs the named testbench with `signoff sim` and plots its output.

![Prescaler waveforms](datasheet_prescaler.png)

Divide-by-5 and then divide-by-4 at 1000 MHz, slow, 1.05 V, -40 C: the carrier, the ring nodes on each side of the modulus stage and the buffered PO. Testbench prescaler_1g, extracted prescaler.

![Pump currents](datasheet_pump_current.png)

UP and DN currents and their mismatch over the output range, at each corner. Testbench pump_dc, extracted pump and follower.

![Charge per compare](datasheet_charge.png)

Charge per compare against phase error, transistors and model, at typical. Testbench model, extracted core and the real-number model.

![Loop gains](datasheet_loops.png)

Loop gain and phase of the follower and of the pump's replica-bias loop at outputs of 0.3 and 0.4 V, typical. Testbenches follower_loop and bias_loop, extracted pump and follower.

![Channel hop](datasheet_hop.png)

A 1 MHz channel hop of the model's loop with a 25 MHz VCO, at typical. Testbench model, real-number model with parameters from the extracted core.

![Pump output noise](datasheet_noise.png)

Output current noise density of the pump with the UP source or the DN sink steered to CP_OUT at 0.35 V, typical. This is an estimate from `.noise` on the operating point with every device's noise on (testbench pump_noise, extracted pump and follower). ngspice has no periodic noise analysis, so the switching of the pump and its duty cycle are not in it. In a locked loop each source is on only for the reset overlap and the phase error of each compare, and the in-band noise is roughly this density scaled by that duty.

## Layout

| Cell | Size | Area |
|---|---|---|
| prescaler | 29.93 x 7.64 um | 229 um2 |
| pump | 128.68 x 49.51 um | 6371 um2 |
| follower | 83.85 x 53.40 um | 4478 um2 |

The pump's NMOS and PMOS mirrors are each one common-centroid row with dummies, and the follower's input pair and mirror load are each drawn ABBA with dummies. The five prescaler stages sit in ring order along one CK spine, with the modulus stage's keeper in stage 3's NMOS row. The follower's 4 pF compensation capacitor takes most of its area.

![prescaler layout](layout_prescaler.png)

![pump layout](layout_pump.png)

![follower layout](layout_follower.png)

The pictures come from `make layout-png`. The counters are placed and routed by the kit's OpenROAD flow (`make flow`).
