Design review
=============

The plan was reviewed against the specification before any design work. Each
finding below was shown with a concrete failing case, and the plan was fixed
before the circuits were drawn up. A second reading of the plan, made later,
added the cases at the end of the table. The last column names the test or run
that covers each finding in this project.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A PMOS-input reference OTA at vref = 0.40 V cannot drive the reference
       source gate up to 0.93 to 1.13 V at ff_hot and 200 kS/s, so the loop
       saturates and the current ratio falls to 2 or 3.
     - Blocks the ratio, start-up and every bias row
     - sh_scref uses an NMOS-input OTA that drives the PMOS source gate
       directly. Cref is two sampling-capacitor units.
     - The bias bench prints the reference OTA's output margin
       (ref_margin_200k_mv, ref_margin_2m_mv) and the rows
       ota_current_ratio, startup_200k and startup_2m.
   * - DR2
     - The noise budget assumed current sources with 0.4 to 0.55 V of
       overdrive, but the output stacks leave about 0.17 V a device, so the
       hold noise reaches 195 to 210 uV.
     - Blocks the noise row
     - The sinks carry Ib = 1.1 Itail, a 0.94 pF MIM sits across the outputs,
       and Itail is 16 uA at 2 MS/s. The planned 0.3 pF MIM gave 209 uV at
       ff_hot.
     - The noise and noise_200k rows at 85 C at every corner. The noise
       benches print gm1 and the ratios gm2/gm1 and gm3/gm1.
   * - DR3
     - A plain folded cascode reaches about 53 dB at ss_hot mid-swing and
       42 dB at the swing extremes at 1.08 V.
     - Blocks the gain rows and the function rows
     - The NMOS cascodes are gain-boosted by sh_boost, biased from the scaled
       reference.
     - ota_gain_200k, ota_gain_2m, gain_edge_db of the loop benches, and the
       function and settling rows for the booster doublet.
   * - DR4
     - The reference loop slews for errors beyond about 50 mV on node X, so a
       start-up that releases at 10 to 20% of the final current needs 90 to
       150 periods. X had no hold capacitor, so the bias rippled by 25%.
     - Blocks the start-up and reference-loop rows
     - X carries 1.5 Cref. The start-up works in charge per clock period,
       first against a fast replica of X and then hands the loop over to X.
       The reference OTA pair is degenerated so that its transconductance
       follows its current.
     - startup_200k, startup_2m, startup_2m_mismatch, ref_loop_200k and
       ref_loop_2m at every corner.
   * - DR5
     - Long sg13_lv NMOS leak 4 to 15 nA when off at ff_hot, which takes up
       to 20 nA of an 80 nA reference at 200 kS/s.
     - Blocks ota_current_ratio at ff_hot
     - Every off device on X, iref and the bias diode nodes is a
       minimum-length NMOS or a PMOS, and Cref is two units.
     - ota_current_ratio at ff_hot.
   * - DR6
     - A fit of gain and offset alone leaves 1.4 LSB at 7/16 of the sample
       rate from the 500 ohm source into 1 pF, with a perfect circuit.
     - Blocks the function rows
     - The function fit takes gain, offset and one constant sampling delay,
       and prints delay_ns.
     - The function rows, and the tests of the fit on signals with a known
       delay in tests/function_fit.test.
   * - DR7
     - A dead circuit passed the function and settling benches, since an
       output that never leaves its equalised state fits with gain 0 and no
       residual.
     - Blocks the meaning of the function, settling and model rows
     - A fitted gain outside 0.98 to 1.01 is held at the nearer bound and
       the difference counts in the residual (see R3.6). A settling run
       whose held step is more than 2% from the input step prints an error
       line and no figure.
     - The planted fault phi2_stuck_low fails function_tt, and the tests
       of the fit's gain bounds. The model bench stops with an error when
       its transistor step moves the output by more than 2% off the step
       (tests/model_figures.test, flat and wrong-way steps).
   * - DR8
     - In hold the OTA inputs and vcmfb have no DC path, so the operating
       point of the small-signal benches comes from leakage.
     - Blocks the loop and noise rows
     - The loop and noise benches give those nodes DC paths to their
       hold-phase values, and are void when the output common mode is more
       than 10 mV from vocm. The paths are inductors of 1e15 H (see R3.1),
       not 1 Tohm resistors, because the input pair's gate leakage moves a
       node held through 1 Tohm by 0.4 V. The model's network deck uses the
       same paths and checks, with 1e3 H on the common-mode path in its
       transients (see the failure notes on the model).
     - loop_200k, loop_2m, noise and the model bench.
   * - DR9
     - The small-signal benches biased the core from a bench current source.
     - Blocks the validity of the loop, noise and model rows
     - The loop and noise benches use sh_scref with its clocks held still and
       a resistor 1/(f Cref) at the corner's capacitance in place of the
       switched Cref. The model's decks bias the core the same way, so its
       short steps need no start-up.
     - The loop and noise decks, and the model's decks.
   * - DR10
     - The default reltol leaves about 0.8 mV of tolerance on an output node,
       above the 0.5 mV settling limit.
     - Costs CI time
     - Every transient that judges a voltage runs gear with reltol 1e-4
       and trtol 3 (see the failure note on solver stops on vref),
       sets its maximum step from the clock period and saves only what it
       measures. Whole-circuit benches measure from period 30. The bias
       bench judges only per-cent figures of a supply current and runs
       reltol 1e-3 and trtol 3 with a 10 Tohm path from every node to
       ground, which costs about 0.6 of a run at reltol 1e-4. After the
       changes of R4.1 to R4.3, over the four corners and five mismatch
       samples, its figures lie within 0.14 percentage points of those at
       reltol 1e-4 without the path, and the current ratio within 0.006
       (signoff sim runs of the bias bench, and copies of the same decks at
       reltol 1e-4 with the default trtol). With the default trtol the
       bias bench's start-up overshoot at ss_cold lay 0.21 points away. On
       the drawn core the bias bench runs trtol 2, which cleared a solver
       stop at ff_hot. On the layout of 1a9c52d, over the four corners, its
       figures lie within 0.091 percentage points of copies of the same
       decks at reltol 1e-4 with the default trtol and no path, and the
       ratio within 0.003. The mismatch samples were not rerun on the drawn
       core.
     - Every deck under benches/, and the CI run's own time.
   * - R2.1
     - The bias bench took its final value from periods 60 to 70 only, so a
       start-up that was still closing with a time constant of 100 periods
       passed, and the benches that start measuring at period 30 rested on an
       unchecked bias.
     - Blocks the meaning of the start-up rows and of every whole-circuit
       bench
     - The bias figures are void unless the average over periods 30 to 40
       agrees with the final value within 1%, and each period from 60 to 70
       does too.
     - scripts/bias_figures.tcl and its tests of a slow start-up in
       tests/bias_figures.test.

Review of the first cut
-----------------------

The first cut was reviewed at the typical corner from its netlists and from
the logs of a clean-clone run. Each finding below was repaired and has the
run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3.1
     - The 1 GH DC path on vcmfb rang with the sense capacitors near 13 Hz,
       so the common-mode loop gain crossed 0 dB at 11 Hz and
       cmfb_pm_deg was read there (74.9 degrees at loop_2m and tt, where
       the true crossover is at 11.9 MHz).
     - The CMFB rows measured nothing
     - Every DC path is an inductor of 1e15 H, which rings with 50 fF near
       0.02 Hz, over two decades below the 10 Hz start of the sweep. A run
       whose differential or common-mode loop gain crosses 0 dB falling
       more than once is void.
     - loop_200k and loop_2m at every corner. With 1 GH put back the run is
       void.
   * - R3.2
     - At ss_cold the loop benches' operating point failed and ngspice fell
       back to a transient one with the DC paths open, so the reference was
       dead and the outputs sat at 37 mV. Four nodesets named nodes that
       ngspice reported as missing.
     - Six locked rows gave no value at ss_cold
     - The small-signal benches set rshunt to 1 Tohm, turn the transient
       fallback off, and name nodesets only on the reference's main nodes.
       A run whose DC-path inductors carry voltage, or whose reference is
       out of regulation, is void, as is one whose output common mode is
       more than 10 mV from vocm.
     - loop_200k and loop_2m at every corner. The operating point converges
       in five mismatch samples at tt too, but in two of them the output
       common mode sits 11.3 and 12.5 mV from vocm, because the CMFB's
       equilibrium carries the sinks' mismatch, so the 10 mV bound voids
       them. The loop rows are not mismatch rows.
   * - R3.3
     - The bias bench stopped at ss_hot with "timestep too small" on vref at
       126 us, and then printed a reference margin from measures over an
       empty window.
     - Five locked rows gave no value at ss_hot
     - A 1 pF MIM decouples vref inside sh_scref (about 1 ns with the 1 kohm
       source), and the kick latch nodes and the switch stacks that float
       after the hand-over carry their wire loads. The bench checks that each
       run reached its stop time before it writes or measures anything, and
       prints an error line otherwise.
     - The bias bench at every corner. A like stall later stopped one
       mismatch sample, at the OTA's bridge chains, whose inner nodes now
       carry 1 fF wire loads each, and all five samples run to their end.
       Since the bias bench runs reltol 1e-3, a 10 Tohm path from every
       node to ground keeps two runs that stalled the same way going.
   * - R3.4
     - The start-up handed over at 0.97 of the final current, so the
       overshoot rows never disturbed the reference loop, and one trial at
       ss_cold and 200 kS/s that handed over at half the current oscillated.
     - The reference loop's stability was unshown
     - The bias bench steps vref by 5% through its 1 kohm at period 70 and
       prints the overshoot of the OTA supply current as a share of its step.
       A plain integrator overshot by 29% at ss_cold and 200 kS/s, so the
       filter now has a switched-capacitor zero that follows the clock rate.
       The loop gain per period is given below the table.
     - The project's rows ref_step_200k and ref_step_2m at every corner, and
       their mismatch rows over five samples.
   * - R3.5
     - The core current spread about 12% sigma over five samples, from the
       reference OTA's offset (X moved by -20 to +46 mV) and from the
       weak-inversion bias mirrors. One sample overshot by 22% at start-up.
     - Start-up overshoot and ratio margin under mismatch
     - The bias mirrors have four times their area, which halves their
       spread. The reference OTA's offset came from its degeneration, which
       turns a mismatch of the tail or load currents into an input offset of
       I Rb / 2 for each unit of current error, while the start-up ran the
       OTA at a higher pumped current and so did not share it. The tails now
       carry Iref/64 instead of Iref/16 through wider bridges, the tails and
       loads are larger, the held sample became 0.3 pF (0.6 pF since R4.3)
       so that the hand-over reads no point of the replica's sawtooth, the
       pump is smaller, and the replica copy is half the source. A latch on
       the timer makes the hand-over happen once, where a slow threshold
       crossing had handed the loop over, back and over again. The sizes are
       in the failure notes.
     - The project's mismatch rows of the bias bench and the locked row
       startup_2m_mismatch, over five samples at tt. All are met: start-up
       error at most 0.18%, start-up overshoot at most 5.3%, step overshoot
       at most 1.2%, ratio 9.64 to 9.95 (signoff run of f4a87c2), and
       periods 30 to 40 within 0.86% of the final current at 2 MS/s (from
       the currents that the same run saved).
   * - R3.6
     - The planted fault phi2_stuck_low voided the function run through its
       gain check, which signoff counts as an error and not as a catch.
     - The guard of DR7 was unproven
     - A fitted gain outside 0.98 to 1.01 is held at the nearer bound and
       the difference counts in the residual, so a dead output reads about
       490 LSB.
     - The fault fails function_tt with 485 LSB. tests/function_fit.test
       covers a gain just inside and just outside each bound, a dead and an
       inverted output.

Reference loop in clock periods
-------------------------------

Let x be the voltage on node X at the end of clk_a and u the level at which
the source current would just balance Cref. Cref (2 pF) is emptied once a
period and then shares its charge with the 3 pF hold capacitor, so
x(k+1) = a x(k) + (1 - a) u(k) with a = 0.6. The OTA integrates its output
current on the filter at the source gate, so u(k+1) = u(k) - g (x(k) - vref).
The gain per period is g = gm_s Gm T^2 / (C Cref), where gm_s is the
source's transconductance, C the filter capacitance (5 pF), T the clock
period and Gm the degenerated OTA's transconductance (its degeneration
factor was about 26 in the first cut and, from the DC sweep below, is
about 9 since R3.5). The loop is critically damped at
g = 0.10. The sample reaches the OTA half a period late, so g = 0.14 gives
about 5% overshoot and g = 0.2 gives 25 to 30%.

In weak inversion g does not depend on the clock rate and rises as 1/UT
squared in the cold. At 2 MS/s the source is in moderate inversion and g
falls to about 0.6 of its 200 kS/s value. From the operating points of the
first cut, g was 0.137 and 0.082 at tt (200 kS/s and 2 MS/s), 0.111 and 0.068
at ss_hot, 0.104 and 0.061 at ff_hot, and about 0.23 and 0.14 at ss_cold. The
OTA of R3.5 has 0.71 to 0.90 of that Gm, from a DC sweep of the OTA alone at
each corner's tail current that is not one of the benches, so g is now about
0.097 and 0.062 at tt, 0.089 and 0.056 at ss_hot, 0.090 and 0.041 at ff_hot,
and 0.20 and 0.13 at ss_cold. The worst corner for stability is therefore
ss_cold at 200 kS/s, and the slowest is 2 MS/s at ss_hot, ff_hot and tt, with
a time constant of ten periods or more. No single integrator gain is both
damped at ss_cold and fast enough at the slow corners, so the filter adds a
zero near 1/(1.25 T) with a 2 pF capacitor switched once a period between the
gate and the integral capacitor.

Review of the corners work
--------------------------

The work that closed the corners on the schematic was reviewed from its diff,
its netlists and a clean-clone run. Each finding below was repaired as far as
its row says, and names its run. R4.4 was repaired on the schematic ahead of
the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4.1
     - With the reference's timer held at ground the start-up never hands
       over, yet every bias figure at tt stays inside its row, because the
       replica and the pump form an f C V loop of their own. Only the
       in-period ripple and the missing hand-over show it. The timer was
       lifted through an NMOS pass with its gate at vdd, so at ss_cold 25 to
       75 mV separated a clean trip from a stall.
     - The bias rows could not tell the main loop from the start-up loop
     - The count cap charges in clk_a through a PMOS and shares with the
       timer in clk_b through an NMOS and a PMOS, so the timer reaches vdd.
       The bias bench writes run and timer, prints the hand-over period,
       and is void when run has not fallen by period 30 or the timer ends
       more than 50 mV from vdd. It prints the in-period ripple of the core
       current (twentieth-period averages in periods 60 to 70, outside the
       two windows with clock edges), held to 1% by the project's rows
       bias_ripple_200k and bias_ripple_2m and their mismatch rows. It is
       void when the final current lies outside 0.8 to 1.2 times
       29.25 f Cref vref, with Cref from a probe of the kit capacitor at the
       corner.
     - The bias bench at every corner and sample, where the hand-over comes
       by period 25.5 and the ripple is at most 0.22% (CI run of d60129f).
       With the timer held at ground, on the reference before its timer
       changed, the run is void ("run never falls through half the
       supply"), and its ripple reads 8.1% and 3.7%. tests/bias_figures.test
       covers a run that never hands over, a late hand-over, a timer that
       ends short, a 3% sawtooth and a scale outside each bound.
   * - R4.2
     - The core's transistors came to about 410 fingers against 74
       schematic devices, which projects CI to about 20,000 CPU-seconds
       with an unmerged extraction.
     - Blocks the CPU budget once the core is drawn
     - The self-cascode upper devices of sh_bias are drawn in 10 um
       fingers, since no ratio rests on their width. Every unit finger that
       sets a ratio stays. sh_core now has 385 fingers. The drawn core's
       extraction merges each device's parallel fingers into one, so the
       whole-circuit benches simulate its 76 devices with Magic's wiring
       capacitance.
     - The block table in the README, and the CI run's CPU time: 6,639
       CPU-seconds and 17.5 minutes on eight cores in the clean-clone run
       of 3de0c39, on the extracted core.
   * - R4.3
     - The binding bias rows sat at their worst corners inside the spread of
       the tt samples: ratio 9.10 at ff_hot, start-up overshoot 7.5% at
       ss_cold and 200 kS/s, and periods 30 to 40 at 2 MS/s 0.88% from
       final at ss_hot against the bench's 1%.
     - Yield at the corners, and margin for the drawn core
     - The ratio fell at ff_hot because the self-cascode mirrors' lower
       devices had only 71 mV on their drains at 200 kS/s, so the branches'
       drain voltages reached their currents (14% in the vbp branch). The
       lower devices are now 1 um by 16 um fingers. The start-up overshoot
       at 200 kS/s came from the hand-over, which now keeps gate on the
       whole filter through its first clk_b, with a 0.6 pF held sample and
       a 28 fF tail charge. The failure notes give the sizes and the
       attempts that failed.
     - The margin table in the README. The start-up overshoot at ff_hot and
       200 kS/s and periods 30 to 40 at 2 MS/s over mismatch are still short
       of their margin, and stand on the pending list with their best
       figures.
   * - R4.4
     - The noise bench read gm1, gm2 and gm3 by device path inside sh_core,
       and the loop benches measured the common-mode loop on a copy of the
       core built from its blocks. The extracted core renumbers its devices
       and splits them into fingers.
     - Would void the noise row and leave the CMFB rows on the schematic
       once the core is drawn
     - sh_core brings its common-mode loop out at two ports, vcmfb and
       vcmgate, which the level above joins. The loop benches inject a
       voltage and then a current between those ports of the core itself,
       one source a sweep. The noise bench reads its gm figures on a
       schematic copy of the core that it builds from the block files, with
       its own reference and hold network at the core's operating point.
       The hold network still reads vbn by its net name, which the drawn
       core labels in its top cell.
     - loop_200k, loop_2m and noise at all eleven corners on the schematic
       core of bc5fa75, and at the four locked corners on the extracted core
       (CI run of 3de0c39). With the core's former wire loads put back, every loop figure at tt equals
       that of the former copy, and the gm figures equal those read inside
       the core.

Review of the plans for the drawn core and the model
----------------------------------------------------

One more reading set the specification and the design against the plans for
the drawn core and the model. Its findings were taken into those plans
before the work began.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - A bench that reads a device inside an extracted core by name fails,
       since extraction renumbers the devices.
     - Would void the noise row
     - As R4.4. The model bench reads its gm figures on a schematic copy
       in the same way.
     - noise and the model bench at the four corners on the extracted core
       (CI run of 2d1eb8d).
   * - W2
     - Extraction splits the core's 74 transistors into about 344 fingers,
       about 42 minutes of CI.
     - Blocks the CPU budget
     - scripts/merge_fingers.tcl merges parallel fingers, and the
       configurations sign off on the merged netlist.
     - tests/merge_fingers.test, and the CI run of 2d1eb8d in 4,883
       CPU-seconds.
   * - W3
     - The model takes its parameters from the circuit, so a circuit fault
       moves the model with it and agreement alone does not catch it.
     - A model fault could pass unseen
     - The model's own end-of-hold error at 2 MS/s is a row of the project
       (model_error, at most 0.5 mV), and the planted fault
       reference_copy_half is aimed at it.
     - The fault fails model_error at all four corners (1.90, 0.73, 4.05
       and 3.54 mV at tt, ss_cold, ss_hot and ff_hot, CI run of 2d1eb8d).
   * - W4
     - A crossings configuration in signoff/ would be run whole by CI.
     - Costs CI time
     - benches/crossings.toml lies outside signoff/ and runs through
       `make crossings`.
     - make test runs only signoff/core.toml and signoff/sample_hold.toml.
   * - W5
     - The corners and the layout in one step would leave neither
       reviewable.
     - Planning
     - They were planned as two steps.
     - The corners work was reviewed (R4) before the core was drawn.
   * - N1
     - At 200 kS/s the sinks sat at 62 mV and passed the boosters' noise,
       251 uV at ff_hot.
     - Blocks noise_200k
     - Self-cascode sink replica, 0.94 pF output MIM, currents a third higher.
     - noise and noise_200k, loaded as in sh_top.
   * - N2
     - With en high while vdd ramps the reference stays off at ss_cold and
       ss_hot. The bias trails a rise in clock rate.
     - Use
     - The en and clk rows of the pin tables say so.
     - The README and the datasheet.
