Design review
=============

The plan was reviewed before design work by reading and hand calculation, and
the faults that could be shown with a failing case were fixed in the plan.
A second reading of the plan added the start-up case at the end of the table.
Each row names the bench, row or test that now covers the finding. Where the
part is not built yet, the finding stays on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 20 16

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Divide-by-4 rests on three dependent transitions in one CK-high half
       period
     - At slow, 1.05 V and 1 GHz the footers conduct for about 470 ps. With
       150 ps a stage the third transition, n(m+1) falling, lands near 500 ps,
       so extraction or mismatch turns divide-by-4 into divide-by-5.
     - serious
     - The chain is budgeted as a whole: n(m+1) below 10% of VDD within
       350 ps of CK rising, with a 45% CK high phase. The modulus switch is
       sized like the header, and the PO tap and DIV5 wiring stay off stages
       m-1 to m+1. The 1.5 GHz goal was dropped.
     - prescaler_1g prints ``ripple_margin_ps`` beside its error count, in 30
       samples at both slow corners (row prescaler_mismatch)
   * - 2
     - The DIV5 window could not be met, and the cosimulation only ever
       showed a late edge
     - In divide-by-4 the old window was at most 2 ns. The simulator's default
       bridge and cosimulation delays put DIV5 about 2.3 ns after PO in every
       run, while silicon is 0.3 to 0.9 ns, so a fast edge inside the decision
       half period would never be simulated.
     - serious
     - PO is tapped just after the decision half period, so DIV5 with any
       delay acts on the next period. Bridges run at 1 ps with mid-rail
       thresholds and a full-rail high level, and the counters' delay is a
       parameter of the cosimulation model: 1 ps in path_860, 1.5 ns in
       path_960.
     - path_860 and path_960 print ``div5_margin_ns`` at every corner
   * - 3
     - A series transmission gate in the pumping path
     - At 1.05 V, slow, the gate drops 20 to 30 mV and the DN sink loses 0.3
       to 0.5 fC a pulse to DUMP, which takes the 500 ps charge error to 16 to
       18%. At 0.4 V, slow, -40 C both halves of the gate are nearly off.
     - serious
     - The pumping path has no series device. Each source is steered to
       CP_OUT, DUMP or, in test mode, TEST. The test switches gate the
       steering drives with matched gates, and the follower input stays on
       CP_OUT.
     - pump_charge at every corner; test_mode at every corner; pump_dc prints
       the steering nodes against CP_OUT at 0.3, 0.35 and 0.4 V
   * - 4
     - REF and FB reached the PFD with unequal edges
     - REF had about 125 ps of slew and FB about 78 ps. The flip-flop's delay
       grows with slew, so the REF side fired 21 to 55 ps late, which adds 0.4
       to 1.1 fC at 500 ps.
     - serious
     - REF and FB pass through the same kit buffer and identical PFD input
       stages. The skew budget is 10 ps, and the phase error is taken at the
       PFD pins.
     - pump_charge prints the +500 ps and -500 ps charges at every corner;
       pfd_timing prints the skew (project row pfd_skew, within 10 ps at
       every corner)
   * - 5
     - The model had no fixed charge per compare
     - Currents, mismatch and reset delay alone miss injection, DUMP sharing,
       skew and leakage, up to 1 fC at 500 ps, or 10% against the 5% that the
       model may differ.
     - serious
     - The model takes a fixed charge per compare for each sign, the REF to FB
       skew and a leakage current from block runs at the same corner.
     - The model bench at every corner (model_agreement, 1.2% to 1.9% on
       signoff sim), and fault_circuit_pump, which moves the model's own
       +-500 ps charge past project row model_ideal_charge
   * - 6
     - Too little margin for a 30-sample mean plus 3 sigma on the pump mismatch
     - With 30/2 um NMOS mirrors sigma is 1.3% and mean plus 3 sigma 5.4%. The
       30-sample estimate itself scatters by about 0.6%, so a fixed seed would
       land above 6% about one time in seven.
     - serious
     - Random sigma is budgeted at 1.0%: NMOS mirrors near W/L 7 with 60 um2
       or more, PMOS near W/L 15, and the reference leg at 20 uA.
     - pump_dc with 30 samples at typical (row pump_mismatch_3sigma), which
       also prints the sink's drain voltage at 0.3 V (sink_drain_mv), since
       the extracted pump has no device parameters to read the headroom from
   * - 7
     - The carrier drive power was under-budgeted
     - 40 fF at 1.2 V and 915 MHz takes 53 uW, not 25 uW.
     - minor
     - The CK load is capped at 30 fF (40 uW), and the power total is about
       200 uW against the 300 uW limit.
     - path_915 prints the carrier source's power beside ``analog_uw``
   * - 8
     - No budget for the absolute pump current
     - The charge rows compare against 20 uA times the phase error, so a 2.5%
       absolute error (the source's drain near 0.7 V against a replica at
       DUMP) fails at 500 ps.
     - minor
     - Absolute error budget 1%, with replicas that copy the steering switch.
     - pump_charge prints I_up and I_dn at 0.35 V at every corner
   * - 9
     - The CI estimate left out runs and fault reruns
     - The rows imply about 139 runs in the main configuration, plus the drawn
       cells and the faults that rerun their rows.
     - minor
     - Runs are listed per bench, faults aim at short benches, and CI prints
       each bench's CPU time.
     - The CI log
   * - 10
     - The pump bias and follower can stay off at power-up with the loop
       filter discharged
     - With CP_OUT and DUMP at 0 V, replica branches that sit at DUMP leave the
       NMOS replica with no drain voltage and VBP near VDDA. The follower tail
       and the UP source both take VBP, so nothing raises DUMP or CP_OUT and
       the loop never starts. Every pump and follower row has the output at
       0.3 to 0.4 V, so none of them shows it.
     - serious
     - The replica node no longer follows DUMP. It is held at the CP_OUT
       voltage through a level shift, and a floor device gated from the bias
       current keeps it near 0.2 V while CP_OUT is lower, so the NMOS replica
       always has drain voltage and VBP stays alive.
     - pump_start ramps the supply with the real loop filter discharged and
       UP held on (project row pump_startup, 18 to 22 uA at every corner)

Review of the working path
--------------------------

The whole path on schematics was read through its netlists and testbenches
and tried in short runs of one testbench at one corner. Each finding below
was first shown by its failing case in the testbench named in the last
column, then fixed at its cause and run again. Figures come from the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 20 16

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - W1
     - The forced UP current in test mode followed CP_OUT, not TEST
     - TM_MEAS and TM_UP high, TEST held at 0.35 V, CP_OUT left on the
       discharged loop filter. The replica sensed CP_OUT, the floor device
       put its node at 0.19 V, and the forced current was 18.86 uA against
       20.05 uA pumping at typical (5.9%).
     - serious
     - MPSENSE's gate is fed by two 0.5/0.13 um NMOS pass devices, from
       CP_OUT while TM_MEAS is low and from TEST while it is high. They carry
       no DC current, so the sensed level is exact to 1 uV at every corner.
       The error is now 0.0004% at typical and 0.012% at worst.
     - test_mode, run as a tester runs it (row test_current, every corner)
   * - W2
     - Test mode rested on RESETN being low
     - RESETN high, REF running, no carrier. The operating point left both
       flip-flops near 0.62 V, REF then left one set, and forced UP read
       -1.2 uA at typical (error 106%).
     - serious
     - TM_MEAS holds both flip-flops in reset: NOR(TM_MEAS, NOT RESETN)
       replaces RESETN at the reset NAND, so the reset-delay path is
       unchanged (503.0 ps at typical before and after).
     - test_mode with RESETN high and REF running (row test_current)
   * - W3
     - Part of each compare's charge arrived late
     - +2 ns compare at typical: 95.8% of the charge within 10 ns of the
       later edge, 94.2% at slow, 85 C. While the follower sourced the dumped
       20 uA, TAIL moved 8 mV, and the 200/1 um input pair's 0.83 pF from
       CP_OUT to TAIL and its well took charge and returned it over about
       20 ns.
     - serious
     - The input pair is 52/0.25 um (13 um2, 0.6 mV of sigma, 43 fF on
       CP_OUT) and the NMOS mirror 8/2 um. The share is now 99.4% at worst.
       The pump's own late charge through MPSENSE and the switches is below
       0.01 fC. Tail headroom at 0.4 V, 1.05 V, slow, -40 C fell from 67 to
       33 mV, with the tail current still within 0.7%.
     - charge_settled (project row charge_settled, at least 98% at every
       corner); follower_loop prints the tail headroom
   * - W4
     - The pump's replica-bias loop is a feedback amplifier whose stability
       no row showed
     - Opened at the VBP diode it gave 87.9 and 89.8 degrees at typical, so
       it was stable, but nothing held it while W1 and W3 changed the pump.
     - serious
     - The diode has its own pump port (VBP_DIODE), joined to VBP at the
       level above, so a testbench can open the loop with a Tian probe.
       Worst 86.0 degrees at slow, 85 C, 0.3 V.
     - bias_loop (project row bias_loop_stability, at least 60 degrees at
       0.3 and 0.4 V, every corner)
   * - W5
     - pump_charge's 200 ns compares left the output range
     - Into the real filter CP_OUT reached 0.60 V and 0.24 V, while net_charge
       is stated at 0.35 V.
     - minor
     - pump_charge holds CP_OUT at 0.35 V and gives each compare 200 ns to
       settle. The path testbenches keep the real filter.
     - pump_charge (row net_charge)
   * - W6
     - The channel word was read at the reload with no register of its own
     - By reading: a word that changes near a reload edge can load S from one
       word and M from another for one compare.
     - minor
     - CH passes a two-stage synchroniser on PO, and the reload loads S and
       M from one registered word. A synchronised word is taken only once it
       has held for two PO edges, so a change caught bit by bit is never
       loaded as a mix of old and new bits.
     - counter_bench, with channel changes at random moments and at the
       reload edge and up to four edges before it (row logic_bench)
   * - W7
     - No row held the charge under mismatch
     - At typical, 4 of 30 samples give more than 10 ps of REF to FB skew
       (sigma 6.6 ps, about 4.4 ps from the PFD and 3.3 ps from the kit
       buffers).
     - minor
     - A 30-sample row on the +500 ps and -500 ps compares. Mean plus 3 sigma
       of the charge error is 6.7%. The skew itself is printed and not gated.
     - charge_mismatch (project row net_charge_mismatch, at most 15%)
   * - W8
     - A short FB pulse leading REF left DN set
     - FB from the counters is one prescaler period wide (about 4 ns). When
       it leads REF by more than that, the reset arrives while DN's clock is
       low and the weak slave keeper wins, so DN stays on until a compare in
       which REF leads (DN left at 100% of VDD at typical).
     - serious
     - A 0.3/0.13 um PMOS gated by the inverted reset clears each slave
       directly. Reset delay and skew moved by less than 0.2 ps.
     - pfd_timing with a 4 ns FB pulse 20 ns ahead of REF (project row
       pfd_short_fb)

Review of the signed-off path
-----------------------------

The signed-off path (every binding row met, the core extracted, the model,
the counters' flow and the datasheet built) was read through its netlists,
testbenches, model bench and documents, and tried in short runs of one
testbench at a time on the extracted core. Each finding below was first shown
by its failing case, then fixed at its cause and run again. Figures come from
the extracted prescaler, pump and follower with the PFD and test switches as
schematics, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 20 16

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - TM_UP and TM_DN forced the pump in every mode
     - TM_MEAS low, RESETN high or low, TM_UP high: the output gate was
       NOR(TM_UP, q_up), so UP stayed on and 20 uA flowed into CP_OUT without
       end. With both pins high the pump integrated its mismatch: -6.95 nA
       into CP_OUT held at 0.35 V at typical, up to -123.6 nA at slow, -40 C.
     - serious
     - Each test pin reaches its output NOR through a NAND with TM_MEAS and
       an inverter, alike on the UP and DN sides, so it acts only in test
       mode. test_mode and pfd_timing take their pumping references from the
       PFD (a REF edge with FB low, an FB edge with REF low, started from
       RESETN low). With TEST tied to VSS the idle current is now 0.0013 to
       0.31 nA, most of it the leakage of the off switch from TEST to the
       pump's sense node. The reset delay moved by at most 1.5 ps and the
       skew by under 0.002 ps.
     - test_pins_idle (project row test_pins_idle, at most 0.43 nA at every
       corner) and the planted fault fault_pfd_force; test_mode (row
       test_current) and pfd_timing
   * - R2
     - pump_startup was read while CP_OUT was mostly above the output range
     - The average ran from 300 ns to 1.3 us, while CP_OUT rose from about
       0.1 V to 0.78 to 0.89 V, where the replica's drain follows CP_OUT
       (21.37 uA at fast, 85 C against 20.53 uA at 0.35 V).
     - minor
     - The average runs while CP_OUT rises from 0.15 to 0.3 V (128 to 166 ns,
       opening 120 to 183 ns after the supply ramp ends), and the testbench
       prints the window's CP_OUT range. 18.68 to 20.27 uA over the corners.
     - pump_start (project row pump_startup, every corner)
   * - R3
     - model_agreement was a fit, not a prediction
     - The currents, delays and fixed charges came from the six compares on
       which the model was then judged, all at 0.35 V, so only the +-5 ns
       pair could differ. The model had no output-voltage dependence, and
       REF-leading compares lost 1.2 to 1.9 fC at +5 ns that the model did
       not carry.
     - minor
     - The currents and their slope with the output voltage come from a DC
       run of the pump at 0.3, 0.35 and 0.4 V, the reset delay and skew from
       an in-step compare, the fixed charges from the +-500 ps compares. The
       model is judged on +-1, +-2, +-5, +-20 and +-200 ns at 0.3, 0.35 and
       0.4 V, none of which fed a parameter. The +5 ns loss was traced to SD
       following DUMP's sag and being recharged from CP_OUT when DN switches.
       CCOMP went from 2 to 4 pF and SD's track now runs between nets at the
       output level, which cut the loss at typical from 1.62 to 0.88 fC.
     - The model bench at every corner (model_agreement, worst held-out
       compare 1.04% to 1.32%)
   * - R4
     - IBIAS was described as a plain NMOS diode
     - The pin feeds about 20 kOhm of rppd before the diode, and drives the
       floor device's gate, so it sits about 0.2 V above VBN. No tolerance of
       IBIAS was stated.
     - minor
     - The datasheet gives the pin's voltage over the corners (0.455 to
       0.608 V, 183 to 227 mV above VBN) and the pump current's sensitivity
       to IBIAS (0.958 to 0.972% of current per % of bias).
     - pump_dc prints V(IBIAS) and the sensitivity at every corner
   * - R5
     - At the bottom of the band the prescaler miscounted on fast, hot
       silicon
     - 860 MHz, fast, 1.32 V, 85 C, 30 samples: 4 samples failed with 5 to 6
       errors, divide-by-5 collapsing to divide-by-4. When n1 fell in the
       decision half period, h2 shared its charge onto n2 (0.35 V), nothing
       held n2, and n3 sank to 0.81 to 0.88 V through MN3 over the long
       CK-high phase.
     - serious
     - A keeper (MK, gate n3, in series with MKS, gate DIV5, each
       0.3/0.13 um) holds n2 to stage 3's footer node while CK is high in
       divide-by-5. It never fights n2's rise while CK is low, and DIV5 turns
       it off in divide-by-4. Every sample now divides, with n3 held at 92.1%
       of VDD or more. The least divide-by-4 ripple margin at 1000 MHz is
       134.4 ps at slow, -40 C.
     - Project rows prescaler_860 (every corner) and prescaler_860_mismatch
       (30 samples at fast, 85 C); prescaler_ripple and prescaler_mismatch at
       both slow corners; the range at each corner in the record of
       ``make prescaler-range``
   * - R6
     - Testbenches that start with RESETN high begin from a state that
       silicon never keeps
     - With RESETN high from time zero the PFD sits in its reset loop's
       metastable equilibrium with UP and DN both high. test_pins_idle
       started that way read -6.95 nA at typical against 10 pA from a
       release.
     - minor
     - Every testbench whose figure depends on an idle PFD starts from
       RESETN low. Every testbench was read for it, and only test_mode's
       pumping side changed (with R1).
     - doc/notes.md (Testbenches); test_pins_idle, test_mode, the model
       bench

Review of the repairs
---------------------

The repairs R1 to R6 were read through their netlists, testbenches and notes,
tried in short runs of one testbench at one corner, and the README's commands
were run in a fresh clone with an empty HOME.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 20 16

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - The sense select's off device takes the hold budget from CP_OUT
     - With TEST tied to VSS and TM_MEAS low, the off NMOS from TEST to the
       replica's sense gate conducts its subthreshold current from CP_OUT:
       -0.27 nA at 0.3 V and -0.35 nA at 0.4 V at fast, 1.32 V, 85 C, 63 to
       83% of the 0.43 nA that hold and power-down may leak.
     - serious
     - Guarded with the modes: the TEST-side select is split into two
       devices whose middle node a third ties to DUMP while TM_MEAS is low,
       and in power-down the CP_OUT select opens. In hold at fast, 85 C the
       current into CP_OUT is +0.090 and +0.061 nA at 0.3 and 0.4 V, and
       test_pins_idle reads 0.075 nA (0.314 nA before).
     - test_pins_idle; cp_leakage in hold and power-down at 0.3 and 0.4 V
   * - L2
     - The charge under mismatch has lost a third of its margin
     - net_charge_mismatch moved from 10.3% to 12.1% when the test-pin gates
       shifted the mismatch draws, with no change in its path. The common
       fixed charge of the +-500 ps pair has a sigma of about 0.48 fC, and
       the REF to FB skew explains only about 0.11 fC of it.
     - minor
     - Not fixed yet. It is taken up when the PFD and the test switches are
       drawn, because their extraction changes the draws again.
     - net_charge_mismatch (30 samples at typical)
   * - L3
     - The README's main command failed in a fresh clone
     - ``make path`` with an empty HOME stopped after 12 s on a missing
       build/gds/prescaler.gds, because path and path-long did not draw the
       layouts that signoff/auric_pump.toml simulates.
     - serious
     - path and path-long depend on every layout that the configuration
       names. ``make path`` in a fresh clone with an empty HOME now runs to
       its figures.
     - tests/test_readme_targets.py, which dry-runs every ``make`` command
       of the README and fails on a simulated layout that the target does
       not draw


Review of the modes plan
------------------------

The modes (power-down, hold with a resume aligned to REF, and lock detect)
were planned and their plan read by hand calculation before design work,
with the counters' RTL, the leaf netlists and the kit's Liberty at hand. The
plan carried the fixes below before the circuits were built. Each is covered
by a project row at every corner unless the row says otherwise, and the
figures come from the extracted prescaler, pump and follower with the PFD
and the test switches as schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 20 16

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - M1
     - The power-down current at typical could not meet 100 nA with REF
       running, and a testbench could not see the counters
     - REF toggling its buffer and the PFD's input stage costs about 64 nA
       at 1 MHz, the counters' REF input about 25 nA more, and the counters
       leak 38 nA at typical by the kit's Liberty and 1.5 uA at fast,
       1.32 V, 85 C, while d_cosim draws no supply current.
     - serious
     - REF and FB are stopped at the macro's input by matched kit AND
       gates, the counters' supply is cut by a header (48/0.5 um) with a
       drain on the cut rail, and every output of the cut rail is forced on
       the unswitched side. The testbench runs the counters as their
       kit-cell netlist (249 cells) from the yosys synthesis.
     - pd_current (rows pd_current_typical, at most 100 nA at typical, and
       pd_current, at most 1 uA at every corner), CK stopped high and low
   * - M2
     - Opening the IBIAS path in power-down would leave a current-driven
       pin with nowhere to go
     - With the bias source still running and the path open, the pin rises
       until a junction conducts. MNFLOOR's gate is that pin.
     - serious
     - An NMOS shunts IBIAS to VSS in power-down, with no series device
       between the pin and MNFLOOR's gate. The pin sits at 5.4 to 10.2 mV
       with 10 uA flowing.
     - pd_current and cp_leakage print V(IBIAS); wake starts the bias from
       power-down
   * - M3
     - Qualifying TM_UP and TM_DN broke the pumping reference of test_mode
     - test_mode's pumping side relied on TM_UP forcing UP with TM_MEAS low.
     - serious
     - The pumping reference comes from the PFD (REF without FB, FB
       without REF, RESETN and ARM high).
     - test_mode (row test_current) and pfd_timing
   * - M4
     - ARM released on the restart edge races the FB edge that the restart
       launches
     - If FB and ARM reach the DN flip-flop within about 100 ps, DN can stay
       set until the next REF edge: about 20 pC and a cycle slip.
     - serious
     - The counters raise ARM two PO edges after the restart's FB edge. As
       a second guard the PFD releases its reset through a delay of 0.54 to
       1.6 ns over the corners and asserts it at once, so an FB edge up to
       550 ps after ARM's rise is ignored at the fast corners.
     - counter_bench (ARM never rises on an FB edge, and before the next
       REF edge); arm_race (row arm_race, FB at -100, 0 and +100 ps from
       ARM, first compare's charge within the 15% of net_charge)
   * - M5
     - LOCK's window is lopsided
     - The OR pulse starts 0.5 to 2 ns after its PO edge, and the PO periods
       after a reload differ, so LOCK clears at a smaller error when REF
       leads than when it lags.
     - minor
     - The window is stated as held within +-4 ns and cleared beyond
       +-12 ns. counter_bench finds it clearing from 5 ns with REF leading
       and 10 to 11 ns with REF lagging, at 860 and 1000 MHz.
     - counter_bench (row logic_bench), static errors of -12 to +12 ns
   * - M6
     - The modes' testbenches were not costed
     - 200 us drift transients at five corners and a 34 us LOCK run would
       have doubled CI.
     - minor
     - The drift is taken as the current into CP_OUT held at 0.3 and 0.4 V,
       LOCK is checked in the RTL testbench, and the relock in the model.
     - the CPU time per testbench that CI prints

The same work found three faults that the plan did not foresee, each fixed
at its cause and recorded in doc/notes.md (Modes):

- DIV5 forced low in power-down made the prescaler's modulus stage a static
  inverter with CK stopped high, and its floating input (n1 at 0.35 to
  0.39 V) drew 148 nA at typical and 3.1 uA at fast, 85 C. DIV5 is forced
  high instead, and the ring with its PO buffer draws 0.6 nA at typical and
  31 nA at fast, 85 C (covered by pd_current with CK stopped high).
- With the follower off, DUMP drifted for tens of microseconds in power-down,
  and the follower's input pair coupled up to 0.58 nA into CP_OUT while it
  fell. DUMP is now clamped to VSS in power-down (covered by cp_leakage with
  DUMP started at VDDA).
- The sense select's off device (L1) took -0.27 and -0.355 nA from CP_OUT
  at fast, 85 C in hold. It is guarded as the review of the repairs gave,
  and hold now reads +0.090 and +0.061 nA there (covered by cp_leakage in
  hold and by test_pins_idle, 0.075 nA at fast, 85 C).

The planted fault fault_pd_switches ties the test switches' PD input to VSS
in the charge path, a port left unwired, so that the DUMP legs stay closed
between the pump's pulls on SU and SD in power-down. cp_leakage catches it at
fast, 85 C (0.82 nA against 0.43 nA).
