Design review
=============

The table below holds one row for each finding against the plan, *SG13G2 feedback amplifier and matched primitives: architecture*, and names no people or meetings.
Rows 1 to 9 are faults 1 to 9 of the design review of the plan, under the same numbers, and rows 10 to 12 are cases 1 to 3 of a second review, which were found by reading the plan and its specification and were not simulated.
The last column gives the step of the plan's order of work in which each cover comes. Steps 1 to 4 are built: the skeleton and the primitives, the layout check and the two layout faults, the router with a routed gm stage, and the amplifier's hand model, schematic and op, ac and loop benches, held to the schematic.
Of step 5 the two-tone bench, its cross-checks and the hand model's sizing direction are built.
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
     - ``op.idd_ma`` at fast_cold_high (row supply_current), from the op bench of step 4.
       A test comparing the hand model's reference spread with ngspice at the three corners, step 4.
   * - 2
     - OIP3 budget counted a dB of OIP3 per dB of loop gain, and referred the output intercept to the collectors.
     - A loop gain T raises OIP3 by 10 log10(1 + T), half a dB per dB.
       The plan's 26 dB gave 19.8 dBm at typical instead of 23 dBm, and 16.2 to 16.7 dBm at slow_hot_low, under the 18 dBm row.
       Only Rd RL / (RL + 2 Rpad)^2 of the gm3 intercept reaches the load, 3 to 5 dB less, so a hand model with either error sits more than 3 dB from simulation.
     - High
     - The hand model uses 10 log10(1 + T) and refers each stage's intercept to the load.
       The budget is set at slow_hot_low, with 1 + T near 20 there (about 30 dB of T at 200 MHz at typical) and gm3 Re near 2.
     - ``tests/test_twotone.py``, which holds the hand model's OIP3 within 1 dB of the two-tone bench at all three corners, step 5.
       The oip3 row at slow_hot_low, from the two-tone bench of step 5 (unmet on the schematic so far) and on the extracted block in step 6.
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
       A test comparing the hand model's crossover with the loop bench at typical, step 4.
       The miller_quarter fault, step 6.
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
     - The startup bench at all corners, with the sweep and both ramps in every run (row vce_startup), step 5.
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
       The router test holding the P and N routed lengths of every differential net equal comes in step 3, and the feedback length report of the whole block in step 6.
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
     - The gain row at all corners on the resistance-extracted netlist, the gain_mismatch row and the feedback_doubled fault, all in step 6.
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
       The current-density check, with a case just past each rating, comes in step 3, and its run on the whole block in CI in step 6.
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
     - Not built.
       The bias enable was built in step 4 (a VCC divider into an NMOS detector that releases the tails' gate line), and the start-up bench comes in step 5.
       The hand model's VCE3 at partial bias confirms the case: 1.53 V at 5 to 10% of the final bias at typical and 1.78 V at fast_cold_high, so the pull-down is still needed.
       The rule on step 5 is that ramp transients at -40 C must hold every npn13G2 VCE within the vce_startup limit with the pull-down in place.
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
     - Handled in step 4 by the choice of reference.
       The bias is an rppd reference into NMOS diode units, not a PTAT one, and draws 19.0 mA at typical on the schematic.
       Its current barely moves with temperature, because the falling VGS offsets the rising rppd.
       The hot, low-rppd case is a row of the project's own configuration, supply_current_hot (85 C at each corner's process, resistors and supply), and reads 23.12 mA at worst, with ff, bcs and 2.625 V.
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
     - Not built.
       The start-up bench comes in step 5.
       The rppd reference of step 4 has no zero-current state of its own, but an enable that never releases holds the tails off the same way.
       The rule on step 5 is that a run which ends outside the live state is an error and never a passing VCE, since the locked table has no row for the settled state, and a fault entry that keeps the enable from releasing must then fail the startup bench.
       The case is on the pending list under ``plan:bench_startup``.
