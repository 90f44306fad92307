# Design notes

Each failure met while the blocks were designed, with its cause and the fix. Figures come from the schematic.

## Pump and follower

- **Wide single fingers gave wrong currents.** A 100 um single-finger PMOS carried about a quarter of the current per um of a 5 um finger, and the NMOS about three times more, and wide fingers put the input pair's source-gate voltage near 0.7 V at slow, -40 C. Devices now use ng with fingers of 2.5 to 6 um, and the pair's planned 0.45 V holds.
- **A replica at DUMP gave -1.4% to -2.8% of mismatch.** In the static bench the follower carries the dumped 20 uA, so DUMP sits 60 to 90 mV off CP_OUT, and the NMOS output conductance is about 4% per 100 mV even at L = 3 to 8 um. The replica node (Y) now senses CP_OUT through a gate (MPSENSE, MPLEVEL) and is held at that level, instead of sitting at DUMP.
- **Power-up deadlock with the loop filter discharged.** With CP_OUT at 0 V the replica node followed it down, the NMOS replica lost its drain voltage and VBP went to VDDA, so neither the UP source nor the follower tail conducted (1.3 nA into the filter at typical). MNFLOOR, gated about 0.2 V above VBN by R1 on the bias current that is always present, keeps Y near 0.2 V while CP_OUT is lower and turns off above 0.3 V. pump_start now measures 19.1 to 21.3 uA into the filter over the corners.
- **Y sat 25 mV off its level.** MNSHIFT and MNHOLD had different finger widths. They now have the same geometry and current.
- **Random sigma was 1.15% with 20/3 um NMOS mirrors.** The sink and its reference are now 28/4 um, which gives 0.92% (30 samples at typical).
- **Late charge through the follower's input gates.** The 200/1 um input pair hung about 0.83 pF from CP_OUT to TAIL and its well, and TAIL moved 8 mV while the follower sourced the dumped 20 uA, so 4 to 6% of a 2 ns compare reached CP_OUT after 10 ns (charge_settled 94.2% at slow, 85 C). The pair is now 52/0.25 um in 8 fingers (13 um2, 43 fF), and 99.4% arrives within 10 ns at every corner on the schematic.
- **Short input devices cost tail headroom.** At L = 0.25 um the PMOS threshold is about 35 mV higher, so at 0.4 V input, 1.05 V, slow, -40 C the tail keeps 33 mV of Vds above Vdsat idle and about 15 mV while sinking the dumped 20 uA (67 and 49 mV before). The tail current still holds within 0.7% there. The tail stays at 30 uA, because 40 uA settled only 0.1 to 0.2% better and costs another 10 mV.
- **A small mirror load gave a high pole and a large offset.** The 4/1 um NMOS mirror had 2 mV of sigma. At 8/2 um in 4 fingers it has 1 mV, and its pole sits at 108 to 153 MHz.
- **pump_charge drove the output out of range.** Into the real filter the 200 ns compares took CP_OUT to 0.24 and 0.60 V. The testbench now holds CP_OUT at 0.35 V and gives each compare 200 ns to settle.
- **Coarse time steps read charge low.** A 200 to 500 ps maximum step reads a 2 ns compare 0.15 to 0.25 fC low against 50 ps. Shares are unaffected, and absolute charges carry about 0.5% of error, which the benches accept to keep CI short.
- **A current inside a subcircuit can't be read as i(xdut.x1.vs) in .control.** Write the full source name, i(v.xdut.x1.vs).
- **Forced UP was 5.9% low with CP_OUT on the discharged filter.** The replica sensed CP_OUT in test mode too, so MNFLOOR put Y at 0.19 V instead of at the TEST level. MPSENSE's gate now selects TEST while TM_MEAS is high, through NMOS pass devices that carry no DC current.
- **alter of a source to {vdd} inside .control fails** with only "no such vector". The benches use alterparam and reset instead.

## Prescaler

- **Divide-by-5 turned into divide-by-4 at fast, 1.32 V, 85 C (6 errors).** The header node h2 of the modulus stage, precharged to VDD, shared its charge onto n2 when n1 fell in the decision half period. n2 rose to about 0.46 V, so n3 discharged in the same high phase. The modulus-stage PMOS devices were shrunk to 1.3, 1.3 and 1.8 um with h2 on the inner diffusion, and MN2 and MF2 were widened. The n2 bump is now 0.23 V and n3 droops by about 3 mV. Moving that header to the output side fixed this corner but broke slow, -40 C (10 errors), so that version was dropped.
- **The operating point failed in one mismatch sample at slow, -40 C.** With CK low the dynamic ring nodes have no single DC solution, and gmin and source stepping both failed. The prescaler testbenches now start the ring from a legal one-token state with `.ic`.
- **The buffered PO edge lands 10 to 50 ps after a carrier rising edge at the slow corners.** Counting carrier rising edges between PO edges gave two false errors at slow, 85 C. Every period count (prescaler benches and the whole-path check) now counts carrier falling edges, which sit about half a period away from PO.
- **ngspice ran both the `.control` run and the deck's own `.tran`** in a testbench whose control section did not end in `quit`, and the first run's `.meas` failed. A control section next to a `.tran` card now ends with `quit`.
- **ngspice did not expand `$&state` inside a wrdata file name.** The name is set first with `set name = count_start_{$&state}.dat`.
- **Divide-by-5 still collapsed to divide-by-4 at the bottom of the band, fast, 1.32 V, 85 C, extracted.** `signoff sim signoff/prescaler.toml prescaler_1g --corner fast_1p32V_85C --at fck=860meg --samples 30` failed samples 12, 14, 17 and 19 with 5 to 6 errors. The waveforms of sample 12 (n1, n2, n3, n4 and h2 written from a rerun of its deck) confirm the mechanism of the first note. When n1 fell in the decision half period, h2 dropped from 1.37 V to 0.33 V and n2 rose to 0.35 V. Nothing held n2 in that CK-high phase, so it stayed near 0.3 V, and n3 sank through MN3 from 1.32 V to 0.81 to 0.88 V before CK fell. In the following low phase n3 floated at about 0.77 V, so MP4 raised n4 to 0.6 to 0.7 V, and n0 fell half a period early. The extracted bump is larger than the schematic's 0.23 V, and CK lifts n2 and h2 by about 0.1 V through the wiring as well. A lower carrier leaves n3 draining longer, which is why 400 to 800 MHz failed on nominal devices.
- **The fix holds n2 instead of shrinking h2.** A keeper in series with a select device (MK, gate n3, and MKS, gate DIV5, each 0.3/0.13 um) runs from n2 to stage 3's footer node f3. f3 is grounded only while CK is high, so the keeper never fights the rise of n2 while CK is low, and DIV5 turns it off in divide-by-4, where n2 must rise while CK is high. In divide-by-5 it pulls n2 down only until n3 falls. In a sample 12 deck with the keeper added by hand to the extracted netlist, n2 peaked at 0.16 to 0.18 V and n3 stayed above 1.28 V in the decision half period. Cutting MH2 to one 0.65 um finger instead gave no errors in that sample, but n2 still reached 0.29 V and n3 fell to 0.89 V, so it was not taken. Tying the keeper to f3 rather than f2 also lets n2's rise recharge f3 in the next low phase, which takes most of the droop that f3's charge sharing puts on n3 there. With the drawn keeper moved to f2 in sample 12's extracted netlist, hold_pct (below) falls from 94.4% to 79.6%.
- **Results with the keeper drawn and extracted.** At 860 MHz, fast, 85 C every one of 30 samples divides correctly (`signoff sim signoff/auric_pump.toml prescaler_1g --corner fast_1p32V_85C --at fck=860meg --samples 30`). The worst sample has 80.3 ps of ripple, and the lowest n3 in a divide-by-5 decision cycle (hold_pct) is 92.1 to 96.9% of VDD. Before the fix it was 59.7 to 62.2% in the samples that passed and 56.5 to 58.2% in the four that failed. At 1000 MHz in 30 samples (`signoff sim signoff/prescaler.toml prescaler_1g --corner slow_1p05V_m40C,slow_1p05V_85C --samples 30`) every sample divides correctly and the least ripple margin is 134.4 ps at slow, -40 C and 148.8 ps at slow, 85 C. On nominal devices that is 14 ps less than before, because n3 now carries the keeper's gate and its feedback wire. The prescaler draws about 0.7 uW more (13.9 against 13.3 uW at slow, -40 C, 1000 MHz).
- **prescaler_count prints hold_pct.** The ripple says nothing about this failure, so the count also reports the lowest n(m+1) from the carrier rise of each divide-by-5 decision until the next carrier rise reaches 10% of VDD, as a share of VDD. The 860 MHz mismatch row prints it beside its error count. In three samples of the old ring n1, while low, crept up to mid-rail just before a carrier rise and fell back after it, and that crossing read as a decision whose window held n3's own fall (hold_pct -6%). A fall of n1 now counts as a decision only if n1 was high since the carrier last fell and stays low until it falls again.
- **The lowest carriers fail at fast, 85 C.** With the keeper the extracted ring divides correctly from 52 MHz up at fast, 85 C and fails at 44.8 MHz and below, because the floating ring nodes leak away over a half period of about 10 ns. Typical and slow, 85 C fail below about 2 MHz, and both -40 C corners still divide correctly at 1 MHz, the lowest carrier run. The highest correct carrier is 1444 MHz at slow, -40 C, 1556 MHz at slow, 85 C, 2556 MHz at typical and about 3.7 GHz at both fast corners, so 860 to 1000 MHz lies inside the range at every corner. These are nominal devices on the extracted layout, from `make prescaler-range`, and the document Prescaler frequency range holds every run.
- **prescaler_1g's longest time step is a deck parameter.** tstep is 10 ps unless a run sets it, so the locked rows run as before. The frequency sweep sets a hundredth of the carrier period below 860 MHz. At 100 MHz, fast, 85 C a 40 ps step moved hold_pct from 80.96 to 81.65% and left the count unchanged.
- **ngspice stopped with 'timestep too small' at one step size.** At 3.162 MHz, typical, a 3163 ps step stopped the run at 8.2 us, while 1000, 1581, 2000 and 3000 ps all ran to the end. The sweep runs such a carrier once more with half the step, and lists every run that gave no figure.

## Prescaler layout

- **PCells came back as None.** The SG13_dev library loads only when KLAYOUT_PATH points at the kit's klayout folder, and `create_cell` fails without a message otherwise. The Makefile sets KLAYOUT_PATH on every klayout call.
- **pSD.b between neighbouring PMOS devices.** Each PCell draws its own pSD, and devices 0.6 um apart leave a gap under 0.31 um. One pSD rectangle now covers the whole PMOS row.
- **M1.d (minimum area) at the CK and DIV5 gate vias.** A via_stack landing is only 0.29 by 0.21 um, so Metal1 is widened to 0.45 um along each via row.
- **M1.e beside the rails.** Metal1 wider than 0.3 um needs 0.22 um of space over a parallel run longer than 1 um, so the bridges keep 0.22 um from the rails.
- **NBL.a inside the PMOS well.** The deck generates nBuLay in an NWell wider than 3 um in both directions, and that thin strip merged with the ntap1's own and failed its width. The script asserts that the well stays under 3 um tall.
- **Ring inputs came out unequal.** Finger pitches compared as 0.50999 against 0.51, so some stages lost a contact and their input wires differed by 0.51 um. Each gate bar now has one contact, at its first finger, and the five inputs measure 4.17 to 4.18 um.
- **A stopped ring voided the run instead of failing it.** prescaler_count exited 1 when it found no ripple, so signoff read the run as not measured, which is no catch. It now reports the errors that it counted, and a clean count with no ripple still fails.
- **The keeper's middle contact failed M1.d, and the n3 via failed M1.b.** The shared diffusion between the keeper and its select connects to nothing, so its contact's Metal1 is drawn 0.6 um long. The via that feeds n3 back on Metal2 left a 0.175 um notch below stage 4's input wire, so n3's strap is carried down and the via sits under the stage.
- **A fault's build broke on a temporary file.** The kit's PCell library writes via_stack_code_pre.py in the temporary folder while it loads and deletes it after, so signoff's two fault builds, run side by side, removed each other's file and the ring fault's build failed, which counts as no catch. Each klayout run in the Makefile now gets a temporary folder of its own under build/tmp.
- **Size slips in the ring did not fail the division row.** The count fails only beyond the CK-high window of about 470 ps, and even the modulus switch at 0.15 um gave 440 ps of ripple with no error. The project row prescaler_ripple therefore holds the 350 ps budget in every sample at both slow corners, and the planted circuit fault is a connection slip.

## Pump layout

- **NBL.a at every ntap1 in a wide well.** The deck generates a buried layer 1 um inside any well wider than about 3 um, and the tie's own buried layer left a sliver under 1 um wide beside it. Every tie now sits at least 1.24 um inside its well edge, and the script checks this.
- **M2.d on ports with one connection.** A Metal2 track that was only a via landing had too little area. Every track is drawn at least 0.6 um plus the via long.
- **M1.d at the replica switches' gate contacts.** A contact that fed only a Metal2 jumper had nothing but its via landing, so a 0.3 by 0.32 um Metal1 pad is drawn there.
- **V1.b on the W track.** Two same-net vias landed 0.22 um apart. The W well moved by 1 um, and the script stops on same-net vias closer than 0.47 um.
- **R1's size was missed when the script read the netlist.** xschem continues the rppd line with `+`, so the script joins continuation lines before it reads sizes.
- **The interleaved mirrors spread SU and SD.** Extraction gives 32 and 30 fF on those nodes against the 5 fF estimates, which moves net_charge at typical from 2.3% to 3.0%. SD's track now runs between SENSE and CP_OUT, which both follow the output, because its capacitance to a fixed net is recharged from CP_OUT when DN switches (see Model).
- **A run folder of `signoff sim` can't be rerun in plain ngspice,** because the PSP models come back undefined. Waveforms are read by adding `wrdata` to the deck for one `signoff sim` run.
- **Charge under mismatch spread wider on the extracted core.** With the repaired pump and PFD and the drawn core, mean plus 3 sigma of the +-500 ps charge error was 11.4% (sigma 2.6%), against 6.7% on the first schematic and 9.1% on the LVS netlists without wire loads. With the kit's cells extracted too, the draws change and it is 10.3% (sigma 2.1%). In the 11.4% run the two worst samples carry about -1.25 and +0.85 fC of fixed charge in both compares. In the worse one, DN's pulse at the PFD outputs is about 21 ps longer than UP's (0.4 fC), and the rest comes from the pump side, where SU and SD now carry 30 fF that swings with the switches' threshold mismatch. The row holds, and the cause of the remainder is not settled.
- **test_mode found no operating point at slow, -40 C on the extracted core.** After `reset`, the DN case failed gmin and source stepping. `.nodeset` guesses for VBP, VBN and the replica node fix it, and they must be plain numbers, because a `{vdd-0.57}` expression there left the failure in place.
- **The pump-alone testbench first held DUMP with a controlled source.** It now drives CP_OUT and DUMP from one bench source through two ammeters, so no ideal amplifier stands in for the follower.

## Follower layout

- **The input pair's well came out as its own net in LVS.** The tap's Metal1 ended below the TAIL strap's via, so it now runs up to the strap.
- **pSD.b between the two tail rows.** The PCells' implants stopped 0.30 um apart, under the 0.31 um rule, so one pSD box covers the gap.
- **NBL.a at the first VDDA tap.** A tap's own buried layer near a corner of the wide well left a sliver under 1 um beside the one that the deck generates, so the first tap sits 1.3 um inside the well.
- **The tail headroom read device parameters.** `@n.xfollower.xmptail` does not exist once extraction renumbers the devices, which would void follower_loop and follower_stability with it. The headroom now comes from v(xfollower.tail) and the saturation voltage of a bench copy of one tail finger, which agrees with the old figure on the schematic to 1 uV.
- **`--schematic` does not give the schematic baseline once a cell has its layout key.** It simulates the LVS netlist without the wire-load estimates, so baselines come from a checkout without the key.
- **Magic leaves out the well junction of the input pair.** The kit's well diode model gives 30 to 45 fF from TAIL to VSS. Added by hand as a test, 45 fF moved charge_settled from 99.443% to 99.435% at slow, 85 C and the phase margin by 0.04 degrees, so the omission is accepted.

## PFD and test switches

- **The reset NAND made the later edge slow.** With q_up on the top NMOS of the reset NAND, Miller coupling from its falling output delayed whichever edge arrived second by 2 to 6 ps. q is now buffered and the AND is built from two NOR halves with swapped inputs, which cut the pulse-width error at 2 ns of phase error from 6.6 ps to 1.1 ps.
- **UP fell up to 16 ps late at the pump gates.** The transmission-gate and inverter splitter had a slow NOR pull-up and a weak gate PMOS. Widening both and adding weak cross-coupled inverters moved the crossing of the complementary drives from 0.37 to between 0.49 and 0.57 of VDD.
- **NAND inputs on UP against NOR inputs on DN gave 2.4 ps of systematic skew.** The test switches' NOR is now sized (2.0/0.55 um) so that its input capacitance matches the NAND's, and the skew is -0.3 ps.
- **The measured skew moved by 3 ps with the maximum time step.** pfd_timing sets `trtol=1`, after which the skew no longer depends on the step.
- **Measures written as `find v(x) at=<another measure>` stop with "Undefined parameter",** and `{vdd}` inside a `param='...'` expression is a syntax error. The testbench uses `when` conditions and bare `vdd` inside `param` expressions.
- **Test mode rested on RESETN being low.** With RESETN high the operating point left both flip-flops near 0.62 V, REF then left one set, and forced UP read -1.2 uA at typical. NOR(TM_MEAS, NOT RESETN) now feeds the reset NAND in place of RESETN, so TM_MEAS holds both flip-flops in reset and the reset-delay path is unchanged.
- **A 4 ns FB pulse leading REF left DN set.** The reset arrived while the slave's clock was low, and the weak keeper could not be flipped within the reset pulse. A PMOS gated by the inverted reset now clears each slave directly.
- **Skew under mismatch is still open.** At typical, 4 of 30 samples give more than 10 ps of REF to FB skew (sigma 6.9 ps). About a third of the spread comes from the kit buffers, and larger PFD devices stopped helping. The nominal row pfd_skew holds, and no row yet asks for mismatch on the skew.
- **TM_UP and TM_DN forced the pump in every mode.** Each output gate was NOR(TM_UP, q_up), so a test pin left high steered its source to CP_OUT whatever TM_MEAS and RESETN did, and no compare could cancel it. With both pins high, TM_MEAS low and CP_OUT held at 0.35 V, test_pins_idle read -6.95 nA at typical, which is the two sources' mismatch. Each pin now reaches its NOR through a NAND with TM_MEAS and an inverter, so it acts only in test mode, while the NOR, the flip-flops and the reset path keep their sizes. The inverter's NMOS is 1 um wide so that it holds the NOR input at VSS against the kick of the NOR's rising output. The testbench now reads 4.7 pA to 0.18 nA over the corners. At the three corners run before and after (typical, slow -40 C, fast 85 C) the reset delay moved by 0.3 to 1.5 ps and the skew by less than 0.002 ps. The 12 new devices shift the mismatch draws of the test switches, pump and follower, so net_charge_mismatch at typical went from 10.29% to 12.37% (30 samples, the old PFD run again for the comparison), while each sample's skew stayed within 1 ps of its old value and its charges changed as much as new draws do.

## Testbenches

- **test_mode read a few nanoamps at four corners and still passed.** With RESETN high and REF and FB static, the PFD's flip-flops have no defined state at DC, and the operating point held DN on, so the forced UP current cancelled at CP_OUT and both sides compared two leakages. The pumping side then held RESETN low, so that only TM_UP and TM_DN set the drives, and the testbench voids the comparison (error_pct = 100) when a pumping current is below 1 uA.
- **test_mode's pumping side rested on the unqualified test pins.** Once TM_UP and TM_DN act only with TM_MEAS high, a pumping side held in reset reads leakage and the comparison is void. The pumping side now starts with RESETN low, raises it at 500 ns and at 1 us takes one REF edge with FB low (UP) or one FB edge with REF low (DN), with CP_OUT held at 0.35 V. It prints the set output as a share of VDD (pumping_set_frac) and the other output (pumping_stray_frac). The forced side runs as before. test_current reads 0.00005% to 0.011% over the corners.
- **pfd_timing's force figures rested on the same pins.** force_up_frac read UP with TM_UP high and TM_MEAS low, and the pumping currents came from TM_UP and TM_DN. The forced levels are now read in test mode. tm_up_idle_frac and tm_dn_idle_frac read the outputs with a pin high and TM_MEAS low (at most 1.7e-5 of VDD), and the pumping currents come from the REF edge at 8.2 us with FB held low and from the FB edge at 8.74 us with REF low.
- **pump_start read its current mostly above the output range.** The average ran from 300 ns to 1.3 us, while CP_OUT rose from about 0.1 V to 0.78 to 0.89 V, where the replica's drain follows CP_OUT. The average now runs while CP_OUT rises from 0.15 to 0.3 V. 20 uA into C2 raises CP_OUT by about 1.7 V/us, so the window lasts 128 to 166 ns, and it opens 120 to 183 ns after the supply ramp ends, with VBP moving by at most 1.7 mV across it (waveforms read at every corner). The lower level keeps part of the floor device's range (below 0.2 V) in the window. pump_start.up_ua is 18.67 to 20.27 uA over the corners, against 19.24 to 21.37 uA with the old window.
- **RESETN high from time zero leaves the PFD metastable.** test_pins_idle with RESETN high from the start held UP and DN at VDD for the whole run and read -6.95 nA at typical and -123.6 nA at slow -40 C, against 10 pA and 4.7 pA from a release. Every testbench whose figure depends on an idle PFD starts from RESETN low: pump_charge, charge_mismatch, charge_settled and charge_settled_filter release it at 200 ns, pfd_timing at 900 ns, the path testbenches after 12 carrier cycles, test_mode's pumping side at 500 ns and test_pins_idle at 200 ns. test_mode's forced side keeps RESETN high from time zero, as a tester does, which is safe because TM_MEAS holds both flip-flops in reset.
- **test_pins_idle found no operating point at slow -40 C with the test pins unqualified.** The planted fault tests/faults/pfd_force_unqualified.patch takes the pins straight to the NORs again. With both sources on CP_OUT, gmin and source stepping failed at that corner and the run gave no figure, which is no catch. `.nodeset` guesses as in test_mode fixed it in a copy with the schematic pump, but not once the pump's SD track had moved (the first CI run missed the catch there), and a gmin of 1e-15 S did not help either. The testbench now ramps the supplies and the bias from 0 V in 200 ns, releases RESETN at 500 ns and reads the current from 0.9 to 1.2 us, where the two halves of the window differ by less than 0.001 nA. A patched copy reads 6.95, 123.5, 66.0, 43.2 and 73.9 nA (typical, slow -40 C, slow 85 C, fast -40 C, fast 85 C) against the 0.43 nA limit.
- **The sense switch from TEST leaks from CP_OUT.** While TM_MEAS is low, MPSENSE's gate takes CP_OUT through one NMOS pass device, and the other one, off, joins that gate to TEST. Its leakage is drawn from CP_OUT through the on device. With TEST at VSS it is -0.31 nA at fast, 1.32 V, 85 C with CP_OUT at 0.35 V (test_pins_idle), and with TEST at 0.35 V it is about +0.08 nA (the model bench's DC run). On a floating pad (10 MOhm and 1 pF) TEST settles over about 10 us, so the first test_pins_idle, with its 200 ns window after an operating point, read -0.18 nA there, and a version started from a supply ramp read +0.06 nA from a pad that had not settled. test_pins_idle now ties TEST to VSS, the worst case, and reads 0.0013 to 0.31 nA over the corners against 0.43 nA. The leak takes most of the hold budget at fast, 85 C, and it grows with CP_OUT, so it is not yet fixed at its cause.
- **test_pins_idle's operating point falls back to ngspice's transient op at slow, 1.05 V, -40 C.** signoff notes it in every run. The deck starts with every source at 0 V, gmin and source stepping fail there, and the transient op settles the same all-zero state. The supplies then ramp with RESETN low, so no latch keeps a state from the fallback, and in the CI run of commit 186b970 UP and DN stay below 4e-9 of VDD in the window and the two halves of the window differ by 2e-8 nA at that corner.
- **test_mode found no operating point at sf, 1.05 V, -40 C.** Once the pumping side started idle instead of pumping, the UP run's operating point failed gmin and source stepping at that crossed corner (`make crossed`), so the run gave no figure. A guess of DUMP's level on both sides fixed it but broke slow, 1.05 V, -40 C. The testbench now sets gmin to 1e-15 S, and test_current converges at the five locked and the ten crossed corners with the same figures to four digits.
- **pump_dc did not show the IBIAS pin.** It now prints V(IBIAS) at 0.35 V output with 10 uA of bias (0.455 to 0.608 V over the corners, 183 to 227 mV above VBN), and the UP and DN currents at 9, 10 and 11 uA of bias with their sensitivity in percent of current per percent of bias (0.958 to 0.972).

- **path_960 read 42% at typical after the prescaler gained its keeper.** The whole-path testbenches started the ring from its operating point, which has no single answer for a dynamic ring. With the keeper the typical run picked another state, PO moved by one carrier cycle at the start, FB landed 18 ps from REF instead of 3 ns, and the charge of a 18 ps compare (0.21 fC against 0.36 fC) read as a 42% error in function_corners. path_core.inc now starts the ring from the one-token state of the prescaler testbenches, and path_960 is back at -2.7 to -3.1 ns of phase error at every corner. prescaler_start keeps the wrong states covered.
- **The path check could not see a ring that stopped.** It compared only the periods between PO edges that were there, and its count of left-out periods compared two sums that are always equal. A record whose PO stops at 200 ns gave no error. The check now expects every period that ends at least one carrier cycle before the record does, and counts each one missing and each reload that never came. The same record now gives 25 errors, and the eleven CI records still give none.
- **The compare testbenches could not load the macro file.** The counters' cosimulation model in it needs a delay that only the path testbenches set, so pump_charge and test_mode failed on an undefined parameter. PFD, test switches, pump and follower now form their own level, spice/charge_path.spice, which the macro and those testbenches include.
- **pump_dc stopped on a vector that was not available.** After `reset` and a second `dc`, the earlier measures live in the older plot, so the deck reads them as `dc3.NAME`.
- **test_mode took 2 minutes a corner at 1 ns steps.** The circuit is static between REF edges, and `tran 10n` gives the same figures in about 40 s.

## Counters and cosimulation

- **vlnggen names its library after the first .v source.** With .sv sources it writes a hidden file named `.so`, which the Makefile renames to build/cosim/swallow_counters.so.
- **Parameters are not vectors in .control.** A `meas` window written as `$&t_reset` finds nothing, so the path benches pass the window and the supply to the control section with `.csparam`.
- **A bit-wise synchroniser can pass a mixed channel word.** Each bit of CH resolves on its own when the word changes close to a PO edge, so for one edge the synchronised word can be neither the old nor the new one. The counters take a synchronised word at the reload only when it equals the word one edge earlier, and keep the current word otherwise. A new word therefore reaches the first reload at least three PO edges after it changed, which counter_bench expects exactly.
- **The path testbenches' preset had to cover the new registers.** With the reset synchroniser the counters start two PO edges after RESETN rises, which would move the reload that path_check expects. The cosimulation wrapper presets the synchronisers as released and settled along with the main count, and path_860 at typical still gives 0 errors and 3.14 ns of DIV5 margin.
- **Icarus stops on the kit's cell models.** sg13g2_stdcell.v has `ifnone` edge paths in its specify blocks, which Icarus rejects, and without the timing checks the flip-flops' `delayed_` pins are left floating. The runner writes a functional copy without specify blocks, in which each `delayed_PIN` is driven from PIN, and simulates gate-level netlists with it. The copy gives every flip-flop 10 ps from clock to Q and nothing else, because with zero-delay clock buffers a flip-flop behind more buffers would see its data change in the same time step as its clock.
- **counter_bench hung when the counters stopped.** The stimulus waited for an FB edge without a limit. It now waits at most 2 us and counts a failure, and the whole run stops with an error after 1.5 ms of simulated time.
- **The RTL hides unknown registers before reset.** In RTL, an unknown `if` condition takes the `else` branch, so DIV5 and FB read 0 before RESETN is ever asserted, while the mapped netlist shows X there. The reset test counts unknown outputs only from 1 ns after RESETN falls, and `make counter-gates` runs it on a netlist too, where it also gives 0.
- **The model check engages late in each segment.** The charge per compare is compared only once three compares in a row have the carrier's modulus and three PFD pulses have followed, so a 7 us segment gives about three checks. The testbench requires at least 200 of them, and the clean run gives 289.
- **The planted fault is shown by hand.** `signoff run --only faults` first simulates the clean configuration, every row at every corner, so it was stopped after a minute. The fault was checked instead by applying tests/faults/swallow_count_mod4.patch to a copy of the project and running counter_bench there, which gave 683 failures against 0 on the clean copy.

## Counter flow

`make flow` (flow/counter_flow.py) takes rtl/swallow_counters.sv through the kit's stock OpenROAD flow in `$FLOW_HOME` with the design files in flow/, on a 120 um die with its core from 20 to 100 um. The work folder is build/flow, which the script empties first. Each of the kit's slow and fast Liberty corners is then timed in its own OpenROAD session on the routed layout (6_final.odb, 6_final.sdc and the extracted 6_final.spef), with propagated clocks and a derate of 0.95 early and 1.05 late. The script prints the worse slack of the two corners, the last count of detailed-route violations, the clock-to-DIV5 delay at the slow corner and the number of flip-flops after synthesis. It exits non-zero when a step fails or a figure is missing.

The routed netlist is copied to build/flow/swallow_counters.v. It needs the kit's Verilog models, sg13g2_stdcell.v and sg13g2_udp.v in `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog`.

- **The first detailed-route pass leaves violations.** The first iteration ends with 34 (Metal2 spacing, shorts and rechecks), and the fourth with none. Only the last `Number of violations` line of 5_2_route.log counts.

## Model

- **A negative skew held DN off for the rest of the window.** The first model delayed DN by T_SKEW, and the charge path's skew is negative at typical (-0.25 ps) and at slow, 85 C (-0.5 ps). Icarus takes a negative delay as a huge one, so a test run with -500 ps gave 6.0 pC per compare instead of 0 and -20 fC. A negative skew now delays the UP side instead.
- **The model bench's own ngspice found no PSP models outside signoff.** $SIGNOFF_HEADER holds the corner's model libraries but not the OSDI loads, which signoff supplies through its .spiceinit (SPICE_USERINIT_DIR). The bench therefore runs its decks only under `signoff sim` or `signoff run`, and it exits non-zero when it is started without $SIGNOFF_DIR.
- **model_agreement was a fit, not a prediction.** The first bench took the pumping currents from 50 to 150 ns into the +-200 ns compares, the reset delay and skew from the +-500 ps and +-5 ns compares and the fixed charges from the +-500 ps pair, and then judged the model on those same six compares, all at 0.35 V. The bench now takes every parameter from runs that it does not judge: the currents at 0.3, 0.35 and 0.4 V and the idle leakage from a DC run of the pump with the follower on DUMP, the reset delay and skew from a compare with REF and FB in step, and the fixed charges from the +500 ps and -500 ps compares at 0.35 V. It then judges 30 compares (+-1, +-2, +-5, +-20 and +-200 ns at 0.3, 0.35 and 0.4 V), none of which feeds a parameter. Every transient starts with RESETN low.
- **The pumping currents rise with the output on both sides.** The replica loop sets UP equal to the NMOS replica at the sensed output, so UP follows the sink's output conductance. The DC run gives UP 19.75, 20.05 and 20.35 uA at 0.3, 0.35 and 0.4 V at typical, and 2.0% to 3.7% per 100 mV for UP and 2.5% to 3.8% for DN over the corners (model bench, extracted pump and follower). The model takes the chord from 0.3 to 0.4 V, and the curvature that it leaves out is at most 0.25% of a +-200 ns compare at 0.3 or 0.4 V.
- **REF-leading compares lost charge that grew with the pulse (1.2 to 1.9 fC at +5 ns).** A run of the model bench's deck at typical with a +5 ns and a -5 ns compare, saving DUMP, SD, SU and the CP_OUT current (extracted pump and follower), traced it. While UP pumps alone, the follower feeds the DN sink's dumped 20 uA by itself, and DUMP fell 33.7 mV in 5 ns. MNDD is in triode with its gate at VDDA, so SD followed DUMP down to 303.8 mV (335.4 mV idle). When DN switched to CP_OUT, SD rose 31.6 mV to its level below CP_OUT, and the charge for SD's capacitance came from CP_OUT, about 1.6 fC. That is about 52 fF, of which 28 fF is the extracted wiring: without those capacitors the gap halved. When FB leads, DUMP rose as far, but SU moved less than 3 mV, because the PMOS switches are saturated with their gates at VSS and SU is set by the gate, not by DUMP. Only REF-leading compares lose charge, therefore, and the loss grows with DUMP's sag (0.2 fC at 1 ns, 0.7 fC at 2 ns, 2.5 fC at 20 ns) until DUMP reaches its static sag (64 mV at 0.35 V in the DC run).
- **The fix halves the sag and moves SD's wire.** CCOMP is now 4 pF (51 by 51 um, in place of 36 by 36 um), so DUMP falls 20.0 mV in the same 5 ns and SD rises 18.7 mV. SD's Metal2 track in the pump now runs between SENSE and CP_OUT, which both sit at the output level, instead of between NR and V1, so that part of its capacitance no longer draws from CP_OUT (extracted SD to NR 11.1 to 0.5 fF, to V1 10.7 to 0.9 fF, to VSS 5.2 to 9.0 fF). At typical and 0.35 V the +5 ns gap fell from 1.62 fC to 1.42 fC with the track alone and to 0.88 fC with both. What remains (0.7 to 1.1 fC at +5 ns, 1.3 to 2.4 fC at +20 ns over the corners) is the same mechanism, which the model does not carry, and it gives model_agreement its worst compare (+2 ns, 0.98% to 1.29%) at four corners of five. A larger capacitor would take more area for less gain (with the capacitor resized in the extracted netlist, 6 pF recovered 66% of the +5 ns gap and 4 pF 47%), and the NMOS switches can't saturate like the PMOS ones, because their gates are driven to VDDA.
- **The idle current of the compare run was not the leakage.** The first bench averaged the CP_OUT current from 3.7 to 4.0 us, 500 ns after the -200 ns compare, and read -182 pA at fast, 85 C, where the DC run with both sources on DUMP gives +75 pA. The cause of the difference was not traced. The leakage moves a compare's charge by at most 0.03 fC in its window, and the model now takes the DC value.
- **A 1 ns maximum step saves a third of the time but moves the charge.** On the 0.35 V deck at typical, 1 ns took 59 s against 95 s at 200 ps and read the +5 ns compare 0.17 fC lower. The bench keeps 200 ps, gives each compare 80 ns to settle after its later edge (DUMP is within 0.2 mV 50 ns after a +5 ns compare at typical) and releases RESETN at 50 ns. Its ngspice runs take 5.3 to 6.5 CPU-minutes a corner, about 30 for the five corners, with two decks running at once.
- **A finger slip in a mirror needs both the schematic and the layout script.** The pump's mirror rows are fixed patterns of unit fingers, and the script stops when a device's drawn fingers differ from the LVS netlist. The planted fault (MPUP with six fingers instead of eight) therefore turns two UP fingers of the PMOS row into dummies as well, and the extracted pump then holds six UP source fingers.
- **Edge times came out in whole picoseconds, and in tens of picoseconds after 1 us.** ngspice prints a measure with six digits, so the first bench, which took the phase errors, PFD delays and pulse widths as differences of absolute `when` times, read the reset delay and the skew in steps of 10 ps at the 5 ns compares. Each is now measured as a trig and targ difference, and only the window placement uses absolute times.

## Datasheet and crossed corners

- **The noise testbench stopped with "ac input not found".** `.noise` needs an input source with an AC value even when only the output noise is wanted. VDD carries `ac 1` in pump_noise, which runs no AC analysis of its own.
- **`.meas` can't read a noise plot.** It is limited to tran, dc, sp and ac, so pump_noise takes the densities at 100 kHz and 1 MHz by their point index in a decade sweep and prints the frequency of that point beside them.
- **No block failed at the crossed corners.** Slow devices at 1.32 V, fast devices at 1.05 V and 85 C, both device corners against the other extreme of the passives, and the sf and fs corners all met every row of the seven shortest testbenches (runs/crossed_corners.md).

## Build

- **`make path` failed in a fresh clone.** It stopped after 12 s with "layout of prescaler: there is no file build/gds/prescaler.gds", because path and path-long depended on the netlists and the counters only, while signoff/auric_pump.toml simulates the drawn cells from their layouts. CI never saw it, because `make test` draws the layouts before `signoff run`. Both targets now depend on every layout that the configuration names (CONFIG_LAYOUTS, read from its `layout` keys), and `make path` in a fresh clone with an empty HOME draws the three cells and runs (7.6 minutes, 140.7 uW, 2.07%). tests/test_readme_targets.py dry-runs every `make` command of the README and fails when a configuration that the target hands to signoff names a layout that the target does not draw. On the old Makefile it reports path and path-long.

## Modes

- **DIV5 low in power-down made the prescaler conduct with CK stopped high.** With DIV5 low the modulus switch bypasses stage 2's header, so that stage becomes a static inverter while CK is high. Its input, the decision node n1, then floats between an off header and an off NMOS and settles at 0.35 V (typical) to 0.39 V (fast, 85 C), and stage 2 draws 148 nA at typical and 3.1 uA at fast, 1.32 V, 85 C, more than the whole power-down budget (prescaler and PO buffer alone, operating point and 20 us of transient with CK held). DIV5 is therefore forced high in power-down by an OR with PD, not low. Every stage is then clocked on both sides, and the ring with its PO buffer draws 0.6 nA at typical and 31 nA at fast, 85 C with CK stopped high, and 0.4 and 18 nA with CK stopped low. The other nodes that settle near mid-rail (n3 at 0.37 V at fast, 85 C with CK high) drive only clocked stages and the keeper's NMOS.
- **With CK stopped high, n4 floated towards mid-rail and the PO tap's inverter conducted.** That first figure came from the operating point, which put n4 near VSS. After a power-up into power-down (pd_current, every node started at 0 V) n4 instead drifted from 0.36 V at 10 us to 0.38 V at 20 us at typical, and from 0.05 to 0.56 V at fast, 85 C, and the first inverter of the PO tap, whose input n4 is, drew current from rail to rail: 114.7 nA at typical and 3.77 uA at fast, 85 C from 15 to 20 us, and 270 nA at typical by 30 to 40 us, still rising. The ring nodes that float with CK stopped have more than one equilibrium, and the operating point had found one of them. That inverter is now a NOR of n4 and PD (MBPPD, 0.6/0.13 um, in series with the unchanged n4 PMOS, and MBNPD across the n4 NMOS), so in power-down po_b is held low and PO high whatever n4 does. pd_current reads 15.7 nA at typical and 553 nA at fast, 85 C with CK stopped high. The n4 device keeps its size, so n4's load is unchanged: the ripple margin at 1000 MHz moved from 139.05 to 138.99 ps (slow, -40 C), and PO comes about 16 ps later (DIV5 margin 3.079 to 3.064 ns in path_860 at typical). The counters hold DIV5 low through their reset after PD falls, so the ring flushes in divide-by-4 before the first compare as after RESETN.
- **DUMP drifted for tens of microseconds in power-down.** With the follower off, DUMP started at VDDA fell to 0.32 V in 10 us and 12 mV in 50 us at fast, 85 C, and to 0.61 V in 100 us at typical. While it fell, the follower's input pair coupled up to 0.58 nA into CP_OUT (fast, 85 C), more than the 0.43 nA that power-down may leak. A 0.3/0.13 um NMOS (MNPDDUMP) now holds DUMP at VSS in power-down. The follower's TAIL and MIR nodes still discharge afterwards, through its input pair and its mirror diode, and couple a current into CP_OUT that falls as about 1/t: 0.62 nA at 1 to 2 us, 0.14 nA at 5 to 10 us and 0.03 nA at 20 to 30 us at typical with CP_OUT at 0.4 V. Its whole charge is a few fC, about 0.01 mV on the loop filter. cp_leakage reads the current from 6 to 10 us, which keeps part of that tail (0.13 nA at typical, DUMP started at VDDA), and prints the difference of the window's halves (drift_na). PD-gated clamps on TAIL and MIR removed the tail in a probe (0.01 nA at typical from 5 us) but were not added, because the row is met with the tail included.
- **The sense select's guard.** The TEST-side select of the replica's sense node is split into two devices (MNSELTEST, MNSELPAD) whose middle node a third (MNGUARD) ties to DUMP while TM_MEAS is low, so that the device next to SENSE sees only the follower's offset. In hold at fast, 1.32 V, 85 C with TEST at VSS, the current into CP_OUT went from -0.272 and -0.355 nA (0.3 and 0.4 V) to +0.090 and +0.061 nA, and test_pins_idle from 0.314 nA to 0.075 nA. In power-down the follower is off, so the CP_OUT select (MNSELOUT) opens there as well (its gate is NOR(TM_MEAS, PD)), and MPPDGUARD lifts the middle node to VDDA so that MNSELOUT's gate sits below both of its terminals.
- **SU and SD are pulled to opposite rails in power-down.** An off steering switch next to CP_OUT still leaks when its far side sits on the wrong side of CP_OUT (an sg13_lv PMOS at L = 0.13 um leaks about 7 nA per um at Vgs = 0 at fast, 85 C). The test switches open all four steering switches in power-down (PD on the matched gate inputs of GUD and GDD), and the pump pulls SU to VSS (MNPDSU) and SD to VDDA (MPPDSD), so that MPUO and MNDO are reverse-biased. The cost is MNDN's off current with SD high, 176 of the pump's 185 nA at fast, 85 C. SD at VSS instead would take 2 to 4 nA from CP_OUT through MNDO.
- **Long NMOS leak more in this kit.** At fast, 85 C and Vgs = 0 an sg13_lv_nmos leaks 1.0 to 1.9 nA per um at L = 0.13 um and 8 to 13 nA per um at L = 0.5 um, while a PMOS leaks least at long L (0.18 nA per um at 1 um). The power-down devices that are off in normal operation are therefore short NMOS and long PMOS, and a first cut with 0.5 um NMOS cost 0.2% of both pump currents at fast, 85 C.
- **MNREFSW's gate on VDDA kept a leak path open in power-down.** With VBP at VDDA, VBP_DIODE to Y to MNREF drew 50 nA at fast, 85 C. Its gate now takes PDB, which is VDDA outside power-down, and the path draws 2.7 nA.
- **The leakage testbench's operating point failed at slow, 1.05 V, -40 C.** With three instances in one deck gmin and source stepping and the transient op all failed, with a vmax warning in the hold instance's bias resistor, while each instance alone converged. cp_leakage then ran each mode (power-down with DUMP from VSS, from VDDA, and hold) as its own run, but in the CI run of commit 03d2f55 the same deck failed again at that corner on the planted pump fault (inside the model bench, which takes its sleep current from it), so the fault was not caught. The deck now powers up from 0 V in 200 ns with no operating point (`uic`), and reads 6 to 10 us after. Its power-down figures then keep part of the power-up's decay (0.195 nA at fast, -40 C and 0.170 nA at typical, 0.4 V, against 0.016 and 0.129 nA from the operating point), and DUMP's start no longer matters, because the clamp holds it from the start. The planted PD fault still reads 0.82 nA at fast, 85 C.
- **test_mode's operating point failed at slow, 1.05 V, -40 C** ("trouble with node ibias_forced") once the pump had its power-down devices on IBIAS, so test_current gave no figure in the CI run of commit 03d2f55. Its supplies, bias and high pins now ramp from 0 V in 200 ns, and test_current reads 0.0001% to 0.010% at the five corners.
- **The wake testbench's operating point in power-down failed at slow, 1.05 V, -40 C** ("trouble with node ibias"). The deck now ramps the supplies and the bias from 0 V in 200 ns with PD high and releases PD at 1 us. After PD falls, VBN and VBP are within 1 mV of their final levels in 200 and 230 ns and DUMP reaches CP_OUT's level within 300 ns at that corner, so the first compare, 1 us after PD falls, is already within 0.03% of the steady one at every corner.
- **An FB edge at ARM's rise would set DN for a whole reference period.** The PFD's reset is released through a delay (a 0.15/1.4 um PMOS charging a node, 540 ps at fast, -40 C to 1.6 ns at slow, 85 C), while it is asserted at once. In a probe of the PFD with its input gates and buffers, FB edges up to 550 ps (fast, -40 C) and 700 ps (fast, 85 C) after ARM's rise were ignored, and arm_race reads the first compare after a release with FB at -100, 0 and +100 ps from ARM within 1.5% to 5.8% at every corner, as net_charge does. The counters raise ARM two PO edges after the restart's FB edge, so the delay is a second guard.
- **HOLD clears DIV5 at once.** The counters' count group is reset by HOLD asynchronously, so DIV5 can fall inside a decision half period, as it can with RESETN. The prescaler then makes at most one wrong period before the counters' wait in divide-by-4 flushes the ring, and the compare of that moment is discarded anyway because ARM is low. counter_bench leaves the decision-window check out for 2 ns after RESETN, PD or HOLD rise.
- **The REF synchroniser released while REF is high.** The counters synchronise REF inverted, so a synchroniser that is cleared reads as REF high and a release while REF is high gives no edge. counter_bench releases HOLD, PD and RESETN at random moments, 41 of them with REF high, and every start waits for the next rising edge.
