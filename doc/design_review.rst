Design review
=============

The table below holds one row for each finding against the plan, *SG13G2 feedback amplifier and matched primitives: architecture*, and names no people or meetings.
Rows 1 to 9 are faults 1 to 9 of the design review of the plan, under the same numbers, and rows 10 to 12 are cases 1 to 3 of a second review, which were found by reading the plan and its specification and were not simulated.
Rows 13 to 19 are faults 1 to 7 of a third review, of the change of the bias reference made for OIP3 in step 5. It saw only the requirements, the plan with the change and the changed netlist, and ran its own ngspice decks with the kit's corner libraries.
Rows 20 to 23 are faults 1 to 4 of a fourth review, of the start-up of step 6, held the same way: the requirements of the step, the plan, a note of the change and the changed netlist, with its own decks. The start-up was then revised for rows 20 to 22, and the revision went to a second reviewer under the same terms, whose faults 1 to 4 are rows 24 to 27 (its first repeats row 22).
Rows 28 to 32 are findings 10 to 14 of the review of the layout plan, held before any layout work against the requirements and the plan. Three of them were confirmed by runs in a scratch copy of the project and two by reading and one timed run.
The last column gives the step of the plan's order of work in which each cover comes. Steps 1 to 4 are built: the skeleton and the primitives, the layout check and the two layout faults, the router with a routed gm stage, and the amplifier's hand model, schematic and op, ac and loop benches, held to the schematic.
Step 5 is built: the two-tone bench with its cross-checks, the hand model's sizing direction, the amplifier re-sized for OIP3 at every corner with a new bias reference, and the crossing study on the schematic.
Step 6 is built, the start-up bench with the design closed for VCE while the supply comes up, and so is step 7, the noise and S-parameter benches, the Monte Carlo target and the faults miller_quarter and feedback_doubled.
The last column of rows 28 to 32 uses the plan's steps 8 to 12, which put the block's own cells and the router split first.
A cover named for a later step does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 3 14 30 9 24 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Supply current over 25 mA at fast_cold_high.
     - An rppd reference (1 x 14 um) into a diode-connected sg13_lv_nmos (10/0.5 um) gives 0.501 mA at typical and 0.609 mA at fast_cold_high, 21.5% more.
       Every tail copies it, so the plan's 21 mA typical becomes 25.5 mA and the supply_current row fails.
     - High
     - At most 19.5 mA typical, including the reference and the enable, or a reference that moves less (PTAT or VBE over rppd) with its own start-up path.
       The hand model computes the reference's spread at every corner.
     - ``op.idd_ma`` at fast_cold_high (row supply_current), from the op bench of step 4, and at 85 C at each corner's process, resistors and supply (own row supply_current_hot).
       In the CI run of commit f4f28bf they read 23.85 and 24.05 mA at worst, with the flat reference of step 5 (row 11).
       A test comparing the hand model's reference with ngspice at the three corners, in the gate line and in each of the reference's two branches, with the spread held within a quarter, step 5.
       ``tests/test_reference.py``, which holds the reference's output within 1 % over supply, temperature and the MOS and npn13G2 corners, step 5.
   * - 2
     - OIP3 budget counted a dB of OIP3 per dB of loop gain, and referred the output intercept to the collectors.
     - A loop gain T raises OIP3 by 10 log10(1 + T), half a dB per dB.
       The plan's 26 dB gave 19.8 dBm at typical instead of 23 dBm, and 16.2 to 16.7 dBm at slow_hot_low, under the 18 dBm row.
       Only Rd RL / (RL + 2 Rpad)^2 of the gm3 intercept reaches the load, 3 to 5 dB less, so a hand model with either error sits more than 3 dB from simulation.
     - High
     - The hand model uses 10 log10(1 + T) and refers each stage's intercept to the load.
       The budget is set at slow_hot_low, with 1 + T near 20 there (about 30 dB of T at 200 MHz at typical) and gm3 Re near 2.
     - ``tests/test_twotone.py``, which holds the hand model's OIP3 within 1 dB of the two-tone bench at all three corners, step 5.
       In the CI run of commit f4f28bf the model reads 24.16, 21.13 and 28.00 dBm against the bench's 24.30, 20.67 and 28.54 dBm.
       The oip3 row at every corner, from the two-tone bench of step 5, met on the schematic in the same run with 20.67 dBm at slow_hot_low, and on the extracted block in step 8.
   * - 3
     - Loop gain, crossover and phase margin could not all close.
     - T at 200 MHz can never exceed the DC loop gain T0, which the first quick study put near 10 (20 dB).
       At fast_cold_high the crossover rises 1.25 to 1.75 times, and Cint with no nulling resistor gives a right-half-plane zero near 18 to 25 GHz.
       With a non-dominant pole at 10 GHz, a 6.2 GHz crossover keeps about 45 degrees and an 8.7 GHz one about 30, so phase_margin fails at fast_cold_high.
     - High
     - T0 of 32 dB or more at typical, from the gm1 transimpedance and a lightly degenerated gm3.
       A series rppd of about 1/gm3,eff in each Cint branch.
       All non-dominant poles and zeros together take at most 40 degrees at the fast_cold_high crossover.
       The hand model prints T0, T at 200 MHz, the crossover and the margin at all three corners.
     - The loop bench at all corners (row phase_margin), step 4.
       In the CI run of commit f4f28bf it reads 64.3 deg at worst (fast_cold_high), and T0 of 33.6, 29.3 and 38.8 dB at typical, slow_hot_low and fast_cold_high.
       A test comparing the hand model's crossover with the loop bench at typical, step 4 (9.40 against 9.05 GHz).
       The hand model's phase margin reads 12.6 to 15.6 deg high and is a listed miss.
       The miller_quarter fault, step 7, caught on the schematic with a margin of 7.7 deg at fast_cold_high.
   * - 4
     - VCE of the output pair above 1.5 V during start-up.
     - With a resistor-referenced bias the tails conduct from VCC near 0.6 V, but gm3 carries its current only from about 1.8 V.
       In between, its emitters sit near ground and its collectors follow VCC, giving 1.76 V at VCC = 1.85 V (typical) and 1.81 V at fast_cold_high.
       A bias that lags a 1 ns supply edge gives 1.53 V at 30% of the final bias and 1.62 V at 10%.
       The vce_startup row (1.499 V) fails at every corner.
     - High
     - An enable holds every tail off until VCC is above the window (near 2.1 V, checked cold), which keeps every VCE near 1 V, and the bias settles within the bench's fast ramp.
       The start-up scenario is fixed as a quasi-static sweep of VCC followed by 1 ns and 10 us ramps, with the input common mode a fixed fraction of VCC.
       The crossing study also holds VICM at its final value from the first instant.
       Row 10 argues that the enable alone does not close this fault.
     - The startup bench at all corners, with the sweep and both ramps in every run (row vce_startup), step 6.
       It reads 1.394 V at typical and 1.358 V at slow_hot_low on the schematic of the start-up's commit; at fast_cold_high and at typical and -40 C its 10 us ramp stops at the release point, and those rows are pending.
       A hand-model test of VCE3 at 5 to 30% of the final bias, step 4.
   * - 5
     - Symmetry axis at right angles to the signal flow, and mirrored routes that map a common-centroid cell onto itself.
     - With inputs on the left edge, outputs on the right and a vertical axis, mirroring INP puts INN on the outputs' edge.
       An ABBA common-centroid cell sits on the axis, and mirroring its A pins gives A pins again, so no N route results and the P and N feedback lengths differ.
     - High
     - The axis is horizontal, along the signal flow, with the P half above and the N half below.
       Every common-centroid cell is centred on it and brings A and B out to mirrored pins with internal straps of equal length.
       The router mirrors in y.
     - Steps 1 and 2 cover the primitive half.
       The pair, the resistor array and the capacitor array bring their A and B pins out mirrored about the cell's horizontal centre line, and ``make check-layout`` checks this on the written GDS of every such cell.
       The router test holding the P and N routed lengths of every differential net equal comes in step 3, and the feedback length report of the whole block in step 8.
   * - 6
     - Gain window used up by Rpad spread, loop-gain spread and route resistance.
     - Rpad is an absolute rppd value against the fixed 100 ohm load, so it moves +-11% while Rf/Rin tracks.
       At 25 ohm a side it takes +-0.32 dB of the +-0.5 dB window on its own, and T0/(1 + T0) moves 0.5 dB between the extreme corners at T0 = 10.
       A 100 um input leg of minimum-width Metal3 adds 51 ohm to Rin (1.6 dB), which a capacitance-only extraction hides.
       With the clean gain row failing at one corner, the feedback_doubled and feedback_open_gain faults prove nothing.
     - High
     - Rpad of 10 ohm a side or less.
       T0 of 20 or more at slow_hot_low.
       Rf/Rin centred between the two extreme-corner gains.
       The block is extracted with ``parasitics = "rc"``, and the routed input and output leg resistances are taken off Rin and Rpad in the parameter set.
     - The gain row at all corners on the resistance-extracted netlist, the gain_mismatch row in step 8, and the feedback_doubled fault in step 7, caught on the schematic with a gain of 18.10 dB at fast_cold_high.
   * - 7
     - One locked figure judged both as a magnitude and by its sigma.
     - The primitives table judged ``mirror.ratio_error_pct`` with a lone max and with a sigma over 20 samples.
       A lone max needs a magnitude, but the sigma of a magnitude with a mean near zero reads 0.60 of the true sigma.
       A mirror with 1.5% sigma would print 0.9% and pass the 1.0% bar.
     - Medium
     - Binding rows take the magnitude ``ratio_error_pct`` and sigma rows the signed ``ratio_deviation_pct``.
       The locked file was changed before it was first copied.
     - Steps 1 and 2.
       The mirror, resistors and capacitors benches each print ``ratio_error_pct`` (magnitude, for the binding rows mirror_ratio, resistor_ratio and capacitor_ratio) and ``ratio_deviation_pct`` (signed, for the three sigma rows), and tests of the measurement code check the sign of each.
   * - 8
     - npn13G2 emitter length offered as a parameter.
     - The kit's rule npn13G2.a fixes the emitter at 0.90 um, but the PCell draws any value, so a parameter set with le = 1.8 um fails DRC.
       The model scales only with Nx, so no bench would notice.
     - Medium
     - The emitter length is fixed at 0.9 um, and the three parameter sets vary Nx and the units per side.
       A longer emitter would be the separate device npn13G2L.
     - Step 1.
       The pair has no emitter-length parameter, and a test checks that one is refused.
       DRC runs on three parameter sets of the pair in ``signoff run signoff/primitives.toml``.
   * - 9
     - Output-stage currents above the kit's metal and via ratings, with nothing checking them.
     - The kit's tech LEF rates Metal1 at 1 mA/um, Metal2 to Metal5 at 2 mA/um and each via cut at 0.4 mA.
       Each gm3 side carries 7.3 mA at fast_cold_high and the gm3 tail 14.6 mA.
       The PCell's 0.44 um Metal1 collector bar, fed from one end, carries 16.6 mA/um, and 7.3 mA needs 19 cuts a via level.
       Sign-off does not judge current, so a one-cut stack passes.
     - Medium
     - Each net gets a current class at its fast_cold_high current, which sets its wire width and cuts per via level.
       Device bars are strapped along their length.
       An own check compares each high-current net's narrowest wire and smallest via array with the LEF ratings.
       Row 11 raises the current that the classes must carry.
     - Step 1 covers only the strapping of the npn13G2 collector and emitter bars along their whole length.
       The current-density check, with a case just past each rating, comes in step 3, and its run on the whole block in CI in step 8.
   * - 10
     - Releasing the tails late does not avoid the gm3 VCE peak, because every turn-on passes through partial bias.
       Found by reading the plan, not simulated.
     - The plan's VCE3 = VBE(EF) + VBE(gm3) - (V(Rc3) - V(Rc2)) (section Operating point and headroom) has no VCC in it, so it holds at the 2.07 V release point too.
       At typical the VBEs sum to 2.25 - 0.44 = 1.81 V and the drops are 0.91 V and 0.25 V.
       At 10% bias the VBEs lose about 0.2 V and the drop difference is 0.07 V, so VCE3 is about 1.55 V, and higher at -40 C.
       A faster release does not help, because Rc3 and Cint slow the collector's fall.
       The quasi-static sweep's 1.46 V missed this because it steps from tails off to tails on.
     - High.
       The case agrees with fault 4's own figures for partial bias at full supply (1.53 V at 30%, 1.62 V at 10%), and those do not depend on VCC, so the enable as planned would fail the vce_startup row in the ramps.
     - A start-up pull-down holds both gm3 collectors near their final voltage until the tails have settled, and then releases.
       It is proved in ramp transients at -40 C before the amplifier is sized.
     - Step 6 builds a different cover: the detector releases at two VBE and a flat threshold over VCC, which tracks the window's top edge, and two switches tie the gm3 collectors to E3 while the gate line is held, so the output pair has no VCE while its emitters lag a fast edge.
       The 1 ns ramp is in every start-up run.
       The hand model's VCE3 at partial bias confirms the case: 1.53 V at 5 to 10% of the final bias at typical and 1.78 V at fast_cold_high, so the pull-down is still needed.
       The rule on step 6 is that ramp transients at -40 C must hold every npn13G2 VCE within the vce_startup limit with the pull-down in place.
       The case is on the pending list as ``miller_opamp:spec:vce_startup``.
   * - 11
     - The PTAT current budget breaks the 25 mA limit when hot, and no sign-off corner shows it.
       Found by reading the plan, not simulated.
     - The plan allows 21 mA typical with a PTAT reference (section Budgets), whose current follows absolute temperature over rppd.
       The extreme sign-off corners partly cancel, giving +8% (22.7 mA) at slow_hot_low and -14% (18 mA) at fast_cold_high.
       At 85 C with rppd 11% low, inside the stated temperature and process range, the current is 21 x 1.193 / 0.89 = 28.1 mA.
       The gm3 wires, sized for 7.3 mA a side, would carry about 8 mA, and only the crossing study would see it, after layout.
     - High.
       The kit's rppd model rises 1.0% from 27 to 85 C (an ngspice operating point of a 1 x 14 um rppd at both temperatures), which puts the hot case with typical resistors on the limit rather than over it, at about 24.8 mA.
       The hot case with low rppd still gives about 27.5 mA, well over the binding supply_current row.
     - The typical current with a PTAT reference is at most 18.5 mA, which gives 24.8 mA in the hot, low-rppd case.
       Current classes are sized for the hot, low-rppd case.
       The crossing cases run on the schematic in step 4.
     - Handled in step 4 by the choice of reference, and again in step 5.
       Step 4 used an rppd reference into NMOS diode units, not a PTAT one.
       Step 5 replaced it with a reference flat over temperature and supply, which follows only the rppd sheet, because a PTAT current failed OIP3 in the slow and cold crossing (15.8 dBm in a study with an ideal current source in place of the reference).
       The hot, low-rppd case is a row of the project's own configuration, supply_current_hot (85 C at each corner's process, resistors and supply), and reads 24.05 mA at worst, with ff, bcs and 2.625 V, in the CI run of commit f4f28bf.
   * - 12
     - A block that never starts passes the start-up row.
       Found by reading the plan, not simulated.
     - A PTAT reference has a second stable state at zero current.
       If its start-up path fails on a supply ramp, the tails stay off, every VCE stays near 1 V and ``startup.vce_max_v`` passes.
       The op, ac, loop and two-tone benches start from a solved operating point, where ngspice finds the live state, so they pass too.
     - High.
       A dead block would pass every row of the locked table.
       The startup bench of the plan prints the settled current, but no row judges it.
     - The startup bench fails unless, after the sweep and after each ramp, the supply current and the output common mode match the live operating point within a few percent.
     - The own row startup_settle (``startup.settle_pct``, at most 2 %), step 6, and the fault enable_stuck, which ties the gate of the hold line's pull-down to ground and must fail it.
       The bench's live point is the end of a VCC sweep with HOLD pinned at ground, since a plain op point is held as well with the enable stuck (0.02 %). With the fault, the bench read 67.6 to 69.5 %.
       The reference of step 5 has a zero-current state, and a 60 kohm start-up resistor from VCC into its diode stack keeps it out of it.
       An enable that never releases holds the tails off the same way.
       The rule on step 6 is that a run which ends outside the live state is an error and never a passing VCE, since the locked table has no row for the settled state, and a fault entry that keeps the enable from releasing must then fail the startup bench.
       The case is on the pending list under ``plan:bench_startup``.
   * - 13
     - The enable does not hold the tails off until VCC is above the start-up window, so the output pair's VCE passes 1.5 V in every start-up run.
     - The detector's divider puts VCC/4 on its gate, so the enable releases at VCC of 1.0 to 1.6 V, not near 2.1 V.
       Before release its 2/0.5 um switch cannot sink the reference's 1.17 mA, so at typical and VCC = 1.2 V the gate line is already at 0.48 V and the block draws 3.9 mA.
       In the reviewer's quasi-static sweeps the output pair reached 1.559 V at typical with the input common mode a fraction of VCC and 1.700 V with it held at 1.55 V, and 1.800 V slow and cold with it held.
       With two rppd from VCC into the gate line in place of the new reference the peaks fall by only 40 to 70 mV, so the fault predates the change.
     - High
     - A detector that tracks two VBE and releases near 2.1 V at typical and about 2.25 V cold, below 2.375 V at every corner, and during the hold the PMOS mirror switched off (PGATE pulled to VCC) rather than fought by the switch.
       A release at 2.25 V with an ideal switch gave 1.301 V slow and cold and 1.333 V at fast_cold_high in the reviewer's runs, where 2.10 V still gave 1.572 V slow and cold.
       Moving the divider alone to 10:2 released at 2.385 V at typical and left the block dead at slow_hot_low.
     - Step 6: a detector of two VBE and a threshold of the reference's current in rppd, with the PMOS mirror left running (the detector needs it) and a 20/0.13 um switch that sinks its output while the gate line is held.
       The start-up bench at every corner and at typical and -40 C, the own row startup_settle and the fault enable_stuck.
   * - 14
     - On a 1 ns supply ramp the reference's own npn13G2 pass 1.5 V, and the reference lags the ramp.
     - The twelve PMOS gates drag PGATE up with VCC before the reference conducts, so the collectors of the eight delta-VBE units and of the follower sit near VCC.
       The delta-VBE units reached 1.723 V at typical, 1.895 V at fast_cold_high (above 1.5 V for 4.9 ns) and 1.803 V slow and cold, and the follower 1.636 V at fast_cold_high's process at 85 C.
       The gate line reached 90 % of its final value after about 7 ns and settled in 15 to 20 ns, and while it lags the input pair reached 1.556 V at fast_cold_high.
     - High
     - Not solved by the reviewer.
       A 2 pF kick capacitor from VCC to the stack brought typical to 1.398 V but left fast_cold_high at 1.571 V, and 1 pF from PGATE to ground put gm2 at 2.59 V.
       A clamp on PGATE and on the delta-VBE collectors during the edge, or a faster and stronger start-up path, rerun at every corner.
     - Step 6: a kick NMOS pulls PGATE down until MIDDLE conducts, and a diode-connected npn13G2 from DELTAC to MIDDLE holds the delta-VBE collectors.
       The 1 ns ramps of the start-up bench read 1.394 V at typical and 1.355 V at slow_hot_low over every npn13G2.
   * - 15
     - The reference's PMOS mirror and its 1:8 npn13G2 group have no primitive in the library, and sit flat in the netlist with no dummies.
       Found by reading the plan and the netlist, not simulated.
     - The library draws npn13G2 pairs in ABBA order with equal sides and sg13_lv_nmos mirrors, and keeps its n-well ring for a later release's PMOS.
       The reference adds twelve sg13_lv_pmos units and a group of one npn13G2 against eight, with no dummies, unlike every other matched group.
     - Medium
     - A PMOS mirror primitive inside the n-well ring, and a 1:N npn13G2 common-centroid group with dummies, both added to the library before the block is laid out, with their dummies then written into the schematic.
     - Built for the schematic, step 8.
       ``group_mirror_pmos_reference`` and ``ratio_nx1_u8_r3`` draw the PMOS mirror and the 1:8 group with their dummies and rings, and every other device group has a signed-off cell too, so the schematic instances only our cells' subcircuits, dummies included (``tests/test_schematic.py``).
       The block's layout is on the pending list under ``plan:layout``.
   * - 16
     - The plan's crossover budget no longer matches the design, and the change's text gave Cint as 0.87 pF.
     - Eight units of 5 x 5 um make 0.306 pF a side (38.3 fF a unit at the typical corner), not 0.87 pF.
       The loop crosses over at 9.06 GHz at typical and 17.48 GHz at fast_cold_high, 1.93 times typical, where the plan's budget was 4.5 to 5 GHz and 1.25 to 1.75 times.
       The phase margin still holds with 63.6 deg at worst, and a quarter of Cint drops it to 15.6, 23.5 and 8.4 deg at typical, slow_hot_low and fast_cold_high.
     - Medium
     - The parameter set and the README give 0.31 pF.
       The sizing direction bounds the crossover at 22.9 GHz at the worst corner instead of the plan's band, and the phase_margin row judges the margin that the budget was for.
     - The loop bench at every corner and crossing case (row phase_margin, 64.3 deg at worst in the CI run of commit f4f28bf and 63.6 deg in the passives-fast crossing of ``make crossings``).
       The miller_quarter fault, step 7, caught on the schematic with a margin of 7.7 deg at fast_cold_high.
   * - 17
     - The supply current leaves only 0.42 mA when hot with the input common mode 100 mV low.
     - At fast_cold_high's process and supply at 85 C with the inputs at 1.45 V the block draws 24.58 mA against 25 mA.
       Typical is 20.78 mA, where the plan's budget still names 19.5 mA for the old reference and 21 mA for a PTAT one.
     - Low
     - None in this step; the budget for the flat reference is the largest supply current over the corners and the 85 C cases, 24.05 mA with the inputs at 1.55 V.
     - The supply_current and supply_current_hot rows at every corner, and the crossing study.
       The study has not moved the input common mode yet, which the extracted block's crossing study of step 9 must do.
   * - 18
     - gm3's tail has little headroom slow and cold.
     - At ss and wcs, -40 C and 2.375 V the tail's units have 36 mV of VDS over VDSAT (0.296 V against 0.259 V) and carry 191 uA against 215 uA in the mirror's input unit, 11 % low, where they carry 227 uA at typical.
       OIP3 still reads 24.1 dBm there.
     - Low
     - Longer or wider tail units, or a higher emitter node for the output pair, if a later change takes OIP3 margin from that case.
     - The slow-and-cold case of the crossing study on the schematic (24.13 dBm), and again on the extracted block in step 9.
   * - 19
     - The output stage's currents exceed the plan's current-density figures.
     - gm3's tail carries 14.70 mA at fast_cold_high and 15.14 mA, 7.6 mA a side, at its process and supply at 85 C, against the 14.6 mA and 7.3 mA a side that the plan's current classes were set for.
     - Low
     - Current classes taken from the largest case over the corners and the 85 C cases when the block is routed.
     - Built for the block's cells, step 8.
       ``opamp.sizing.LARGEST_MA`` sizes the tails', the gm3 pair's and the follower sinks' wires for each tail's largest current over the corners and the 85 C cases, rounded up to 0.1 mA, so the gm3 tail cell carries 15.2 mA and the gm3 pair 7.6 mA a side.
       ``tests/test_largest_current.py`` finds those currents in op runs of the schematic and holds each table value at most 0.1 mA over them (15.10 mA in the gm3 tail at fast process and 85 C on the schematic of step 8).
       The router's current classes and the current-density check on the whole block wait for its layout, step 9.
   * - 20
     - On a 1 ns supply ramp the input pair passes the vce_startup row at fast_cold_high.
     - During the edge HOLD reaches only about 1.65 V, so the hold acts as a capacitive divider, and at the release near 8 ns the gm1 tail pulls E1 down while C1P still sits near 2.45 V.
       C1P to E1 reached 1.559 V at fast_cold_high with the inputs held at 1.55 V and 1.503 V with them at 0.62 VCC, and 1.474 V at typical and -40 C, against the row's 1.499 V and the step's 1.449 V.
       Op points with the gate line fed from an ideal source at fast_cold_high put gm1 at 1.553 V with 2 % of the bias and 1.465 V with none, so any partial bias at full supply there is over the target.
     - High
     - A clamp of C1P and C1N to E1 while the gate line is held, as for gm3, or the tails released in order with the gm1 tail slowed, rerun at every corner and crossing case in both input modes.
     - Step 6, after the review: a node CLAMP, pulled down by a 1/0.5 um NMOS on the gate line once the tails carry about half their current, holds two 2/0.13 um NMOS from C1P and C1N to E1 and the two gm3 switches on until then.
       The start-up bench's 1 ns ramps read 1.343 V at worst over the three corners (``signoff sim signoff/miller_opamp.toml startup --schematic`` on commit 58b796d), and 1.404 V in the passives-fast crossing case.
   * - 21
     - On a 10 us ramp slow and cold the output pair misses the step's 50 mV margin.
     - At ss, wcs, 2.375 V and -40 C with the inputs held at 1.55 V, COLP to E3 reached 1.469 V at VCC of 2.226 V, just after the release at 2.217 V, where the quasi-static sweep reads 1.327 V.
       The collector switches let go together with the gate line, before gm3 carries its current.
     - High
     - Keep the collector switches on from a separately delayed signal until the gate line has settled; the release itself cannot move up, since it sits about 155 mV under the supply there.
     - Step 6, after the review: the same CLAMP node lets the gm3 collectors go only once the tails carry current.
       The start-up bench reads 1.402 V slow and cold (the quasi-static sweep with the inputs held) and 1.341 V in its 10 us ramp, from ``signoff sim signoff/crossings.toml startup --schematic`` on the same commit.
   * - 22
     - The 10 us ramp does not finish at fast_cold_high or at typical and -40 C.
     - Both stop with a time step too small at the detector's lower sense diode at the release, near VCC of 2.18 to 2.20 V, with the default method and a 10 ns largest step and with gear and 1 ns.
       One run had reached 1.448 V in gm3 when it stopped, so the peak after the release is not known.
       The project's start-up bench stops the same way, so its rows have no figure there.
     - Medium
     - Find the fast event at the release (the gate line rises 0.6 V in a few ns) and soften it, for example with an RC on the gate line or a slower HOLD edge, then show both runs complete.
     - Step 6, after the review: the start-up bench runs with reltol of 1e-4, and with the clamps the 10 us ramps finish at every corner, at typical and -40 C and in the four crossing cases.
       A case outside those, ff, bcs, 2.375 V and -40 C, stopped the same way until step 8 (row 24).
   * - 23
     - The detector's hysteresis is 15 to 45 mV of VCC, not the 80 mV of the change's note, and a falling supply keeps the block live inside the window.
     - Sweeping up and down in 10 mV steps with the inputs at 1.55 V, the release and the re-hold were 2.03 to 2.05 and 2.01 V at typical, 2.17 and 2.135 V at fast_cold_high, 2.22 and 2.175 V slow and cold, 1.86 and 1.845 V fast and hot; the release comes where DETECT reaches the inverter's threshold, before SENSE equals THRESHOLD.
       On the falling sweep fast_cold_high with the inputs at 1.6275 V reached 1.449 V at VCC of 2.145 V.
     - Low
     - More gain in the detector or a larger threshold step, and a falling sweep in the start-up bench.
     - Not built.
       The locked row judges start-up only; the falling supply is listed as ``misses:startup_falling``.
   * - 24
     - The 10 us ramps stop at the release with ngspice's default tolerances.
     - With the default options and a 4 ns or 1 ns largest step, the 10 us ramp stopped with a time step too small at the lower sense diode at the release, slow and cold (2.226 V), at typical and -40 C (2.204 V) and at fast_cold_high (2.184 V), in both input modes, as HOLD fell and the gate line rose.
     - High
     - Find the regenerative event at the release and slow it, for example with a resistor in series with the gate-line switch's gate or a capacitor on the gate line, and make the bench fail a run that stops early.
     - The start-up bench fails a run that stops early (an ngspice error voids the bench), step 6.
       It runs with reltol of 1e-4, and then every 10 us ramp of the corners, of typical at -40 C and of the four crossing cases finishes; the event itself is not slowed.
       ff, bcs, 2.375 V and -40 C stopped too until the schematic took the block's cells with their dummies, step 8, and now finishes, held by a plain test in ``tests/test_startup_misses.py``; with the event not slowed, that finish may not survive the next change of the netlist.
   * - 25
     - A dip of VCC into the start-up window with the inputs held puts the output pair over 1.5 V.
     - HOLD's and CLAMP's capacitors to VCC pull both low on a falling edge, and their pull-ups take about 7 ns to bring them back while the tails run on.
       With VCC stepped in 1 ns from its final value to 1.6 V for 200 ns and back, COLN to E3 reached 1.585 V at typical and 1.627 V at fast_cold_high, and 1.735 V at fast_cold_high with a dip to 2.0 V.
     - Medium
     - Hold and clamp that act fast on a falling supply (for example pulled up by a PMOS from DETECT rather than by resistors), or a dip and slew limit stated as a condition of use.
     - Not built.
       The locked row judges start-up from 0 V; the dip is listed as ``misses:startup_falling``.
   * - 26
     - A short supply dropout at fast_cold_high overstresses the delta-VBE units on the restart.
     - With VCC at 0 V for 50 ns and back in 1 ns, MIDDLE kept about 0.43 V, so the kick's sense device held KICK near 0.4 V and the kick was weak; DELTAC to DELTAE peaked at 1.558 V, over 1.499 V for 2.6 ns.
     - Medium
     - Reset the start-up on supply loss (discharge MIDDLE, or make the kick independent of MIDDLE's charge), or clamp DELTAC to a lower node.
     - Not built.
       Listed under ``misses:startup_falling``.
   * - 27
     - The start-up's sg13_lv devices see more than their 1.2 V rating.
     - In the 1 ns ramp at fast_cold_high the gate-line switch's gate (HOLD) reached 2.23 V, the gm3 switches' VGS 1.29 V and CLAMP 2.38 V, where the kit's thin oxide is for 1.2 V.
     - Low
     - Thick-oxide NMOS for the switches and the clamp sense device, or HOLD and CLAMP limited in swing.
       The same question stands for the bias mirrors that sit on the 2.5 V supply, which predate this step.
     - Not built.
       No locked row judges device voltages; listed as ``misses:device_voltages``, whose case finds 21 groups of thin-oxide devices over 1.32 V in that run, 11 of them still over it at the live point (the RELEASE and HYSTERESIS switches at 2.62 V).
   * - 28
     - The route report's resistance is not what extraction holds, and the plan corrected the sizing with it.
     - The report sums one figure over a net's whole tree with the tech LEF's 20 ohm a cut and 103 mohm/sq, while Magic charges 9 ohm a cut and 88 mohm/sq and leaves short nets lumped.
       On the routed gm stage, extracted with ``parasitics = "rc"`` and solved pin to pin, INP read 0 ohm against the report's 17.0 ohm, OUTP 20.1 against 42.8 ohm and EP 15.5 against 25.1 ohm.
       Taking 17 ohm off the 49 ohm Rin would put the extracted gain 3.7 dB high.
     - High
     - No correction of Rin, Rf or Rpad from the report.
       The gain-path legs are drawn small enough that together they move the extracted gain by at most 0.15 dB, the router reports each leg pin to pin with Magic's figures, and Rin is adjusted once, if at all, from the legs' extracted resistance.
     - Not built.
       The router's pin-to-pin leg report with a test against the solved extraction of the gm stage within 20 %, step 8.
       A test holding each gain-path leg of the block under its budget, step 9, and the gain row on the extracted block at every corner, step 10.
   * - 29
     - The folded order ran the gm1 to gm2 node across the whole strip.
     - The folded order put Rf, gm3, its arrays, the followers and Cint between gm1 and gm2, about 272 um, so C1 would carry 18 to 32 fF a side from Magic's Metal3 figures.
       In the loop bench with capacitance added on C1P and C1N, the margin at fast_cold_high fell from 64.3 deg to 59.4, 55.5 and 49.6 deg at 10, 20 and 40 fF a side, the last under the 50 deg row.
     - High
     - gm2 sits next to gm1.
       The order is set by three budgets on the extracted netlist, C1 wiring of at most 10 fF a side, the gain within 0.15 dB of the schematic's and a margin of at least 55 deg, and the feedback path is kept short only as far as those allow.
     - Not met by the first drawn order, step 9.
       The block of commit 1d46cef puts gm2 two cells after gm1 (Rf, the gm1 tail, the shunt and gm1's load between them), and C1 runs 169.5 um a side and carries 55.9 fF a side on a capacitance-only extraction, 13.6 fF of it to E1 and 13.0 fF to FBP.
       ``Extracted.wiring_farads`` reads that figure, held against an ngspice run of the gm stage's extraction, and ``tests/test_block_extracted.py`` holds it on the block, a listed miss.
       The second order (commit c5392db) puts Rf and the gm1 tail left of gm1 and reads 50.0 fF a side, of which 30.1 fF is the metal of gm1's collector bus, gm2's base bus and the arrays' ends inside the cells, so those buses must be redrawn before any order meets 10 fF.
   * - 30
     - One diode for both follower sinks takes a diode off the shared gate line.
     - The schematic puts five diode-connected units on the gate line, one in each tail, and they share the reference's 1.17 mA.
       A follower-sink cell with one diode for both outputs leaves four, so every tail rises by a quarter.
       With one diode removed the op bench read 27.32 mA at fast_cold_high and 27.59 mA at its process at 85 C, over the 25 mA row.
     - High
     - Every tail keeps its own diode unit, and a mirror cell with two output groups has a diode for each.
     - The MOS mirror with groups keeps one diode for each output group that the sizing feeds from a diode of its own, step 8.
       ``tests/test_gate_line.py`` counts five diode units on the gate line of the schematic against the sizing's five, and fails a copy with one more or one fewer, step 8.
       The same count on the extracted netlist waits for the block's layout, step 10.
       The supply_current rows at every corner, met on the schematic today.
   * - 31
     - The CI budget does not hold what the amplifier's sign-off must run.
     - One three-level two-tone run takes 127 CPU-seconds on the schematic, so three corners, five samples and the 1 GHz row take about 20 CPU-minutes, 10 minutes on 2 cores before any extraction slowdown.
       The start-up, noise and S-parameter benches and the block's DRC, LVS and extraction come on top, the tests took 7.5 minutes serially, and a slow bench cannot fall back to the schematic once the layout exists.
     - Medium
     - The budget is set from CPU-minutes measured on the first extracted netlist.
       Three two-tone levels run at the three corners and one level for the samples and the 1 GHz row where the configuration allows it, the start-up ramps get an explicit largest step, and the antenna and own checks get rows.
     - A timed ``.ci/run`` on 2 cores, recorded in the README with its commit, step 10.
       On the schematic alone, with the start-up bench, CI's machine of 2 cores took 2221 s for commit bc54803.
       With the noise and S-parameter benches and two more faults, ``.ci/run`` on a fresh clone of commit a3cd1ac under ``taskset -c 0,1`` took 1949 s (sign-off 1171 s, tests 759 s).
   * - 32
     - The supply straps and stacks carry the block's largest currents outside every current check.
     - The VCC and GND straps on TopMetal2 and their stacks are not drawn by the router, so the current check never sees them, and sign-off does not judge current.
       At fast process and 85 C they carry 7.6 mA into each gm3 pull-up and 15.1 mA out of the gm3 tail, which needs at least 19 and 38 cuts a level on Via1 to Via4 and 11 on TopVia1.
       A 2 x 2 stack passes every check while 4.7 to 9.4 times over its rating, and a tail stack landed on a 0.8 um Metal1 ring puts 15 mA through a 0.8 mA ring.
     - Medium
     - Supply stacks are drawn by the router's stack code at their current class and entered in the nets table, the check covers Metal5, TopVia1, TopVia2 and the top metals, and each stack lands on a source bar or a pull-up pin, never on a ring.
     - Built for the library, step 8.
       ``make check-current`` covers Metal5 to TopMetal2 with a case just past the rating on each new layer (``tests/test_current_check.py``), and the gm stage's VCC and GND run on TopMetal2 straps whose stacks the router draws at their class and lands only on declared supply pins (``tests/test_router_straps.py``).
       The same check on the whole block, step 9.
   * - 33
     - The drawn block's tails starve through the ground, supply and gate-line drops.
       Found by our own op run of the first drawn block's rc extraction, not by a reviewer.
     - At typical, every piece of GND sits 27 to 51 mV over the GND port and every piece of VCC 20 to 40 mV under the VCC port, and the gate line's pieces spread from 0.655 to 0.715 V, so tails whose source bars sit on different ground pieces see different gate voltages.
       The supply current reads 17.89 mA against the schematic's 20.66 mA, and the gain 9.71 dB against 12.05 dB with 2.97 dB of peaking (``signoff sim`` of commit 1d46cef with the layout set).
     - High
     - The gate line and the ground under the tails are drawn so that every tail's diode and outputs see one gate voltage over one source potential, as the gate line's budget, with the spread of the gate line and of the tails' source bars measured on the extraction and held by a test.
     - In part, step 9.
       The second order (commit c5392db) doubles the rails on TopMetal2, stitches them to the GND strap, lands the gm3 tail at three places and widens the gate line's spine, and then GND's pieces sit 0.7 to 19.1 mV over the port, the tails' gate-to-source voltages lie within 17.5 mV, and the op reads 19.51 mA and the ac 10.93 dB at typical.
       VCC still drops 19.8 to 41.2 mV, and no test holds the spreads yet, so the row stays open under ``plan:layout``.
