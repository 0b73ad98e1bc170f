Design failures
===============

Each note gives a failure met while the design was built and taken over the
corners, its cause and the fix. Figures are schematic simulations, except
in the notes on the core layout and on the model, whose figures come from
the extracted core.

Core and bias
-------------

Boosters latched the cascodes off
   The first core settled with both outputs at vdd and the folding nodes at
   0 V. The boosters had the folding node on their non-inverting input, but
   an NMOS cascode's source follows its gate, so that loop was positive. The
   folding node now drives the booster's inverting input.

Sinks carried 17% more than their replica
   The folding sinks were drawn with 4.1 um fingers and their bias replica
   with 2 um fingers, and the narrow-width threshold shift set the ratio.
   Every ratioed device is now built from identical unit fingers.

Bias mirrors followed their drain voltages
   The NMOS mirrors from iref saw drains from 0.2 to 0.8 V. Plain mirrors
   gave 43% (L = 1 um) and 16% (L = 4 um) of excess current, more at
   200 kS/s than at 2 MS/s, and the OTA current ratio fell to 8.0. Each
   mirror is now a self-cascode stack of two devices of the same length, the
   upper one 20 times wider, which brings the core's own ratio to 9.8.

Folding-node reference collapsed at 200 kS/s
   The vbnc and vbpc diodes were single long devices. Their threshold lies
   below that of the short cascodes, so vfold fell to 50 mV at 200 kS/s and
   the sinks left saturation. The diodes are now stacks of short devices,
   which keeps vfold between 90 and 110 mV at 200 kS/s.

Hold noise over the limit at ff_hot
   With the planned 0.3 pF across the outputs the hold noise estimate was
   209 uV at ff_hot and 85 C, where the sampling capacitors are 10% smaller.
   The boosters' input devices were the largest contributors. The output
   capacitor was raised to 0.6 pF, which gave 190 uV there with settling at
   2 MS/s still well inside its limit. The note on the 200 kS/s bias below
   gives the capacitor's present size.

Self-cascode mirrors lost the current ratio at ff_hot
   The current ratio was 9.10 at ff_hot against 9.81 at tt. A DC operating
   point of the core and reference with Cref represented by its average,
   swept over the clock rate in a scratch deck, gave a core current of 26.2
   Iref at 200 kS/s and 23.6 Iref at 2 MS/s there. The vbp branch carried
   14% more than the diode at 200 kS/s. The lower devices, 1 um by 2 um
   fingers, had only 71 mV on their drains at 85 C, about 2.3 UT, so the
   upper devices' drain voltages reached the currents. In the diode the
   upper device has its own gate voltage of 16 mV as its drain voltage,
   while in the vbp branch it has 1.1 V. Upper devices of 1 um and 0.5 um
   length, with four and eight times the W/L, left the lower drain near
   78 mV. The lower devices are now 1 um by 16 um fingers, which put 0.17 V
   on their drains at ff_hot and 200 kS/s. The scratch deck then gives 23.4
   and 22.9 Iref, and the bias bench a ratio of 9.89 at ff_hot.

Hold noise over the limit at the 200 kS/s bias
   The noise bench ran at the 2 MS/s bias only. At the 200 kS/s bias and
   ff_hot the estimate was 242 uV on the schematic and 232 uV on the
   extracted core, and 251 uV once the hold network was loaded as sh_top
   loads it, with the sampler's flip switches and the next stage in place
   of a resistor and a bare capacitor. The boosters gave 159 of the 218 uV
   of hold noise. The bias's cascoded sink diode has its gate on its own
   top, so vfold can never rise above vbn, and at ff_hot and 200 kS/s vbn is
   only 82 mV. The folding sinks then sat at 62 mV, about 2 UT, with a
   gm/gds of 4, and the 7.7 uS at each folding node turned the boosters'
   input noise into output current. Three attempts on the bias followed,
   each a DC survey of sh_bias at both rates and five corners, then the
   noise bench at ff_hot.

   - A self-cascode replica, its wide upper device gated by vbn, still had
     its top at vbn, and vfold stayed at 76 to 78 mV at ff_hot.
   - Lifting the top one diode above vbn, with that diode's current drawn
     off vbn by a mirror from iref, left the mirror out of saturation at
     85 mV. The fixed sinks then carried too much, the output common mode
     sat 23 mV low, and the bench voided the run.
   - The lift's current now returns through a sink unit of its own, a
     diode at vbn, so no mirror needs headroom there. With a lift diode of
     1 um by 2 um the sinks read a gm/gds of 12 at ff_hot and 200 kS/s,
     the boosters' share fell to 58 uV, and the estimate to 199.8 uV. The
     diode is now 2 um by 16 um, which holds the upper device further into
     saturation at ff_hot, and vfold sits near UT ln 19 at both rates,
     0.11 to 0.15 V at 85 C and 0.11 to 0.12 V at ss_cold.

   That met the row without margin, and the loaded network left the 2 MS/s
   bias at 204 uV. Every OTA current, boosters included, rose by a third,
   and the output capacitor with it, so that settling stays where it was.
   At 1 pF the model's stressed point, the transistor error at half a hold,
   reached 9.6 mV at ss_hot on the extracted core against the project's
   bound of 10 mV, so the capacitor is 0.94 pF, where it reads 7.4 mV. The
   estimate at ff_hot is now 186 and 180 uV on the schematic at the two
   biases, and 181 and 176 uV on the extracted core. The core draws
   29.25 Iref, and the power at 1 MS/s and tt is 32 uW.

Reference and start-up
----------------------

Reference source gate and mirror ratio
   A single-finger 32 um PMOS has a threshold about 85 mV above that of
   narrow fingers, so a 1/16 mirror in the reference gave a ratio of 1. The
   reference is built from unit fingers of at most 16 um.

One-sided OTA degeneration rectified the ripple
   A single degeneration bridge gated by vref made the reference OTA conduct
   fully for X below vref and hardly above it, which turned the sawtooth on X
   into 30% ripple. Two bridges, one gated by each input, and a sampled copy
   of X fixed it.

Degeneration spread over corners
   A long narrow bridge against a 1 um pair spread the OTA's transconductance
   by 4 over the corners. The bridges are now pair-length units in series.

Start-up overshot five to twenty times
   In weak inversion the gate slewed at a constant rate while X lagged two
   periods. The start-up now regulates a fast replica of X, stopped by a
   charge-per-period kick and a slow pumped slew, and hands over to X on a
   timer.

Ripple from the source's drain coupling
   The OTA integrated the sawtooth on X, and the source's drain-gate
   capacitance carried the steps onto its gate (1.6 to 3% ripple). X is now
   sampled at the end of clk_a, and the source and its copy are cascoded from
   vref.

Cref switches too small
   0.3 um switches did not empty Cref at 2 MS/s and ss_cold (ratio 9.6).
   They are now 0.8 um wide.

Tail leakage set the start-up slew at ff_hot
   The start-up overshot by 20% at ff_hot and 200 kS/s. The 2/2 um OTA tails
   leaked about 12 nA each once the pumped bias decayed, which slewed the
   source gate by 23 mV a period whatever the pump did. The tails and their
   diode are now 1/16 um (0.6 nA), and the overshoot is 2.8%.

Gate leakage offset the reference at ff_hot
   With the tails fixed, 1 nA leaking into the source gate needed 26 mV at
   the degenerated OTA's input, about 5% of Iref. The gate's pull-up is now
   a long PMOS, and the kick capacitor stays full after the kick.

Flag latch flipped at the hand-over
   At ss_cold the solver found the flag and its NOR in their opposite states
   during clk_a and restarted the kick. A long PMOS hold now latches the
   flag.

Replica missed its target by 12 to 15%
   The replica's 50 fF sawtooth and the pulsed tail made the OTA regulate a
   point that moved with corner and rate. The replica is four times larger
   and the tail pulse moved to clk_b, which brings it to 0.96 to 0.99 Iref.

Hand-over caught the pump's share
   The timer stepped in clk_a, so the OTA held the low level after the pump's
   share for a whole clk_a and the current jumped by 15 to 25%. The timer now
   steps in clk_b.

NMOS kick switches failed at ff_hot
   With the gate near 1.15 V the NMOS switches hardly conducted and the kick
   overshot by 35%. The switches to the gate are now PMOS.

Sampled replica pulled by the tail
   A floating sampled OTA input followed the tail through the pair's gate
   capacitance and moved the target by 20%. The replica now stays connected
   to the OTA input during start-up.

Kick balanced against a copy left a sawtooth
   Balancing the kick against a copy of the source left 45 mV of sawtooth on
   the gate. The flag still ends the kick, and the copy only limits its last
   step.

Source of W/L 4 slowed the 2 MS/s loop
   A source of W/L 4 added 49 mV of OTA margin but halved the loop gain at
   ss_hot and ff_hot at 2 MS/s, in moderate inversion. W/L 8 adds 23 mV.

Solver stalls reported on vref
   ngspice stopped with a timestep near 1e-19 s at single instants: at
   ss_hot on a clock edge in period 25, and after the first fix at ss_cold
   while the kick latch flipped. The node that ngspice named, vref, never
   moved. A 1 pF MIM now decouples vref (about 1 ns with the 1 kohm source)
   and the kick latch nodes carry their wire loads, which cleared both. The
   bias bench checks that each run reached its stop time before it writes
   or measures anything, and prints an error line otherwise.

Reference loop underdamped at ss_cold and 200 kS/s
   A 5% step of vref overshot by 29% with the plain 5 pF integrator on the
   source gate, because the loop gain per period rises as 1/UT squared in
   the cold. The filter is now 2.5 pF of integral capacitance and a 2 pF
   capacitor switched between gate and filter once a period, which adds a
   zero that follows the clock rate. The step overshoot there is 5.3%.

Matching sizes destabilised the reference OTA
   Larger loads (6 um by 6 um) added a pole at the load node and an 18%
   start-up overshoot, and wider bridges (2 um by 2 um) lowered the
   degeneration and raised the loop gain to 0.30 a period, with a 46% step
   overshoot. Both were left out. The offset was later cut by a lower tail
   current instead, in the note on the degeneration below.

Long bias mirrors leaked at ff_hot
   Mirror fingers of 1 um by 4 um cut the ff_hot current ratio to 8.79 by
   their leakage at 200 kS/s. Fingers of 1 um by 2 um give 9.11 and halve
   the mirrors' spread over mismatch, from about 9% to 4.5%.

Start-up handed over too early at 2 MS/s and ss_hot
   The start-up loop through the replica closes with a time constant of
   about five periods at 2 MS/s and ss_hot. The timer handed over 9 periods
   after the kick, with the current still 18% low, and the main loop left
   periods 30 to 40 1.4% from the final, so the bias run was void there. The
   timer then tripped about 19 periods after the kick (0.68 pF), which
   brought periods 30 to 40 within 0.36%. A larger charge into the OTA
   tails fixed ss_hot too but raised the 200 kS/s overshoot to 24% at
   ss_cold.

Solver stall in a mismatch sample
   ngspice stopped with "timestep too small", naming vref, at single instants
   that moved with any small change, mostly on a clock period boundary. In
   the saved nodes the bridge chains of the reference OTA sat below both of
   their ends, held only by devices far below threshold. A single bridge
   device cleared the stall but cut the degeneration, and the step
   overshoot rose to 44%. Each inner bridge node now carries 1 fF of wire
   load, and the sample that stopped at 181 us runs to its end.

Degeneration multiplied the OTA's current mismatch
   The reference OTA's offset, about 26 mV sigma at X, moved the final
   current by about 9% sigma, while the start-up's replica target stayed
   near nominal. A 1 mV shift of one tail's threshold moved the final
   current by 4.4% at 200 kS/s, as much as 18 mV at the input, because the
   bridges carry the tails' difference and drop I Rb / 2 for each unit of
   current error (I Rb is about 1.3 V). The loads act the same way. The
   start-up runs the tails from the pump at a higher current, so it hardly
   saw this offset. The tails now carry Iref/64 instead of Iref/16 through
   bridges 2.75 times wider, and the tails (2 um by 32 um) and loads (2 um by
   4 um) are larger. In a DC sweep of the OTA alone, which is not one of
   the benches, the input-referred offset per mV of tail or load
   threshold fell from 19 and 23 mV to about 7 and 9 mV, and the final
   2 MS/s current of the reference into a diode now spreads over -2.4% to
   +3.1% in five samples instead of -9.4% to +9.4%.

Wider bridges raised the loop gain at ss_cold
   The first change kept the OTA's Gm at tt with bridges 3.5 times wider,
   but its Gm rose 22% at ss_cold and 200 kS/s, and a 5% step of vref
   overshot by 26%. Bridges 2.75 times wider give 0.88 of the former Gm
   there and 4.4% step overshoot in the bias bench, at the cost of a slower
   2 MS/s loop at ss_hot and tt. The reference's block bench, which loads it
   with a bare diode, reads periods 30 to 40 at 2 MS/s up to 1.04% from the
   final current at ss_hot and in two mismatch samples, against 0.45% and
   0.87% in the bias bench.

Hand-over read a point of the replica's sawtooth
   At the hand-over, sense still held the replica's level from the start of
   clk_b, near the bottom of its sawtooth, and shared it with the 0.1 pF
   held sample. The first sample then read 20 to 40 mV below x, and the
   current jumped 5 to 20%. Held became 0.3 pF, four times sense. A kick of
   up to 8% remained at 2 MS/s and ss_hot in the bias bench, which a 1 pF
   held did not reduce. Its cause was the double hand-over in the next note.

Pump charge set the OTA's Gm at the hand-over
   With the tails at Iref/64, the former 40 fF pump fed them 3.4 times their
   final current, so the OTA's Gm stood three times too high when the loop
   was handed over, and the first error overshot by 38%. The pump became
   24 fF, about twice the final tail current.

Replica target high at ff_hot
   At ff_hot and 200 kS/s the start-up target lay 5% above the final
   current, which the leakage of the small replica node would explain. The
   replica copy is now half the source rather than a quarter, with 1.42 pF
   of pump capacitance and 0.48 pF on the replica. The start-up overshoot
   at ff_hot in the block bench fell from 10.4% to 5.9% with that change
   alone, and the copy's mismatch falls by the square root of two.

Solver stall at ff_cold_low
   After the tail change, the reference's block bench stopped with "timestep
   too small" 3.4 us into the 2 MS/s run at ff_cold_low, during the kick.
   Wire loads of 5 fF on the tail bias and 2 fF on each tail and on the load
   node cleared it, but in the bias bench they moved the 2 MS/s settling of
   one mismatch sample to 1.12% from its final value and stalled another,
   so they were left out. A lower gmin did not clear it, and a maximum step
   2.5 times smaller or a path of 1 to 100 Tohm from every node to ground
   did. The block bench now carries the 100 Tohm path, which moves no
   figure, and runs to its end at every corner. With the latch and the
   dummy below it also runs there without the path.

Share switch feedthrough rippled the reference current
   At ff_cold_high the reference current moved by 1.006% within a 200 kS/s
   period, against the plan's 1%. The source sits in weak inversion there,
   at about 38 per volt of gm over Id, and its gate stepped by 0.2 mV each
   time the share switch opened or closed. A half-size dummy on gate,
   driven from an inverted clk_b, now takes back the switch's charge. In
   the reference's block bench the ripple is now 0.24% there and at most
   0.29% over the locked and crossed corners. Two other fixes were tried
   first. A 1 pF gate capacitor instead of 0.5 pF gave 0.70% but slowed the
   2 MS/s loop at ss_hot to 1.56% from final in periods 30 to 40. A share
   switch of half the width gave 0.60%, but at ss_cold and 2 MS/s it no
   longer finished its share within a phase, and the vref step overshot by
   9.1% of the step instead of 0.4%.

Double hand-over from a slow timer
   With the dummy in place, one mismatch sample of the bias bench kicked
   the 2 MS/s current 16% high at the hand-over. The timer rises one step a
   period and crossed the threshold of its NOR within a step, so run_raw
   and run_n sat near mid-rail for half a period. Run fell, rose again in
   the next clk_a, and fell once more half a period later. While run was
   high again, sense read the replica, which the hand-over had left far
   below vref. The committed design did the same at ss_hot, where run fell
   at period 24.6, rose at 25.0 and fell at 25.5, which was the kick of up
   to 8% seen there. Once run falls, a PMOS pair now lifts the timer to
   vdd, so the hand-over happens once. Without the kick the start-up at
   2 MS/s and ss_hot ended a few per cent low, and periods 30 to 40 lay
   1.03% below the final current. The pump is now 1% larger, which gives
   0.83% there at reltol 1e-4 and 0.88% in the CI run of the bias bench.

Timer crept towards its trip
   The timer was lifted through an NMOS pass with its gate at vdd, so it
   rose only towards vdd less a threshold. At ss_cold the run NOR trips at
   0.528 V, while that pass gave 27 nA at 0.551 V and 2.7 nA at 0.604 V,
   so 25 to 75 mV separated a clean trip from a stall, against a threshold
   spread of about 20 mV sigma. The count cap now charges to kick_done
   through a PMOS during clk_a, from an inverted clk_a, and shares with the
   timer during clk_b through an NMOS and a PMOS in parallel, so the timer
   reaches vdd. A PMOS share switch alone moved a fixed charge each step
   below its threshold and put the hand-over at ss_cold and 2 MS/s at
   period 35.6. The hand-over now comes 14 to 19 periods after the kick,
   at period 26.5 at the latest (ss_cold 2 MS/s, mismatch sample 2 of the
   reference's block bench).

Hand-over kicked the 200 kS/s current
   Period averages of saved runs showed that the start-up overshoot at
   200 kS/s came almost whole from the hand-over, with 7 to 13 points in
   the first period after it. Sense still held a point of the replica's
   sawtooth, and gate sat alone on 0.5 pF while the tails still carried the
   last start-up charge. A transmission gate now passes run_n to the bypass
   only during clk_a, which keeps gate on 5 pF through the first clk_b
   after the hand-over. The held sample is now 0.6 pF, twice its former
   size, and the tail charge 28 fF. In the block bench the overshoot at 200 kS/s
   fell from 4.9% to 1.0% at tt and from 6.7% to 2.0% at ss_cold.

Kick slow at 2 MS/s and ss_cold
   With gate near 0.7 V the PMOS switches alone shared the kick cap too
   slowly at 2 MS/s and ss_cold, and the kick took 11 periods. NMOS halves
   beside XMK2 and XMK3 take the low levels, and the kick now trips at
   period 6.9 there. A shorter XMK3 was as fast, but it leaked 0.1 nA into
   gate at ff_hot and lowered the 200 kS/s current by 2%.

Start-up overshoot at ff_hot and 200 kS/s (open)
   At ff_hot and 200 kS/s the start-up itself overshoots, by 8.2% in the
   block bench at period 7, before the hand-over, and its target lies about
   3% above the final current. These attempts failed:

   - The replica's level sampled through held during start-up overshot 24
     to 33% at 200 kS/s, because the OTA slewed one more period past the
     target.
   - The filter's zero kept through start-up, with no bypass after the
     kick, closed too slowly: periods 30 to 40 at 2 MS/s lay 3.1% low at
     ss_hot and 3.6% low at ss_cold, and ff_hot still overshot 8.6%.
   - A tail charge of 12 fF removed the 200 kS/s overshoot at tt and
     ss_cold but left ss_hot at 2 MS/s 7% low. At 32 fF ff_hot overshot
     10.1%. The charge dumped at the start of clk_a moved the target up and
     overshot 21.7 to 32.6%.
   - A capacitor on the tail bias of 0.5 pF moved every target up by about
     3 points (ff_hot 9.95%), and 1 pF built the bias too slowly (ff_hot
     11.9%).
   - A flag cap of 6 to 10 fF stalled the start-up at half the current at
     tt and ss_cold, because the kick's copy balances the OTA below the
     trip. A replica cap of 0.8 or 0.3 pF moved the target by about 15
     points, and a 1.63 pF pump did not narrow its spread over corners. A
     kick cap of 0.75 pF raised the off current at tt to 113 nA. A held
     sample of 1.2 pF left periods 30 to 40 at 2 MS/s and ss_hot 1.07% low.

Bias over periods 30 to 40 under mismatch (open)
   Mismatch moves the final current by about 2% while the start-up's target
   stays where it is, and the main loop at 2 MS/s closes with a time
   constant of about ten periods. In the block bench periods 30 to 40 lay
   0.84%, 0.65% and 0.52% low in three tt samples and 0.81% high in one
   ss_cold sample, against the goal of 0.5%. In the bias bench they lie
   0.62% high and 0.62% low in tt samples 4 and 5, and 0.58% high at ff_hot,
   where the start-up lands about 3% high. No single shift of the target
   serves both.

Bias bench stopped on vref at single instants
   At reltol 1e-3 the bias bench stopped with timestep too small, naming
   vref, in some runs: at clock edges (mismatch sample 2 at ff_hot at
   201 us, ss_cold at 221 us, sample 3 at tt at 31 us) and once at ss_cold
   during the supply ramp, at 99 ns. In the saved nodes of a stopped run
   the reference OTA's bridge devices had about 0.25 mV across each. The
   instants moved with any change to the deck, so options that cleared one
   case stopped another: a 10 uV vntol, a larger itl4 and
   maxord 2 did not hold, and a rerun inside the deck does not count, since
   any ngspice error voids the run. The trapezoidal method ran 20% faster
   and passed, but rang, and read an in-period ripple of 9.5% at tt where
   gear reads 0.13%. A trtol of 3 cleared every case tried, and also brought
   the start-up overshoot at ss_cold within 0.01 points of a run at reltol
   1e-4, where the default trtol left it 0.21 points away. The same stop
   then met settle_200k at tt, at reltol 1e-4, 31 us into the run, so every
   bench now runs trtol 3, which costs about a quarter more timepoints. The
   reference now also rises with the supply in the bias bench, because with
   0.4 V on it over a supply near 0.5 V the run stopped at ss_cold at 99 ns
   whatever the step.

Clock generator and switches
----------------------------

MOS delay load on the wrong pin
   A MOS capacitor gave 3 fF instead of 25 fF because its node was on the
   drain. The kit's pin order is d g s b, and the node is now on the gate.

Early phase too close at ff_hot
   phi1e led phi1's fall by only 0.98 ns at ff_hot, since both falls took the
   same path. A stacked narrow PMOS in the phase 1 delay cell and 10% more
   delay load give 1.22 ns.

Boost capacitor dipped below ground
   At turn-on the bottom plate of the boost capacitor floated and dipped to
   -0.3 V, which put vdd + 0.3 V on the devices gated by it. The gate is now
   precharged from vdd through the protecting device, and a small on-gated
   device holds the bottom plate.

Flip switch oxide stress
   The gate follows terminal a, so terminal b's end of the oxide sees
   vdd + (a - b) until the plates meet (1.37 V at tt for a 0.6 V step). A
   slower top-plate switch and a smaller bottom-plate device hold it to
   vdd + 35 mV for the real flip step of up to 0.36 V.

Ladder too slow at a crossed corner
   With en low the foot switch breaks the ladder and both outputs drift up
   to vdd. After enable they fell through 2 pF and the 2 Mohm ladder, which
   took 15.2 us to come within 1 mV at ss with wcs passives, 1.32 V and
   -40 C, past period 30 at 2 MS/s. At a constant input common mode the
   outputs take almost no charge a period, so each now has 1.2 pF, and the
   slowest corner settles in 9.2 us.

Switch resistance with bcs passives
   With bcs passives the boost capacitor is smaller, so the bootstrapped
   switch gets less overdrive. It reached 272 ohm at ss_hot with bcs
   passives and spread by 62 ohm over the signal range at ss_cold with bcs
   passives. The switch and its capacitor are now 1.2 times larger together
   (6 um and 240 fF), which gives 219 ohm and 48 ohm and keeps the
   capacitor's ratio to its load.

Bootstrapped switch oxide at the on edge (open)
   Several oxides of the switch sit at exactly vdd at rest (pull to gate,
   vdd to gate, on to the bottom plate), so any clock kick past a rail
   exceeds vdd. At the rising edge of on, pull floats for a moment and is
   coupled 36 mV above vdd, the gate dips 17 mV below ground as XMOFF2
   releases its channel charge, and the bottom plate dips 25 to 130 mV
   below ground while the top plate shares its charge with the gate. The
   largest oxide voltage is 100.9 to 105% of vdd at every corner for about
   0.2 ns. Four resequencings of the pull and bottom-plate devices moved the
   excess between nodes without removing it, so the case stays open on the
   pending list.

   A fifth attempt, once the rest of the specification was built, ran the
   block bench at ss_cold (105.3% of vdd, on to the bottom plate as on
   rises). A wider XMON (0.4 um) lifts the bottom plate before the top
   plate's charge reaches the gate, a half-width dummy on mid with its gate
   on cancels XMOFF2's channel charge, a dummy on pull with its gate onb
   cancels the on edge's kick, and a narrower XMBOT (0.5 um) lets the gate
   fall before the bottom plate does. Each pair then came within 1.5% of
   vdd: onb to the bottom plate at the off edge reached 101.5%, and pull to
   gate at the on edge 101.4%, with the on-resistance at 201 ohm. The excess moved again without going, so
   the change was not taken into sh_bootsw, whose every whole-circuit
   figure it would move.

Benches
-------

DC paths too weak for the input gates
   The loop bench first held the OTA inputs through 1 Tohm as planned. The
   input pair's gate leakage moved them by 0.46 V and the outputs railed. The
   paths are now 1 GH inductors, which are open at every frequency read.

Parameters inside a behavioural source
   The hold-phase DC paths first used parameter expressions inside a
   behavioural source. With alterparam in the deck they gave an offset of
   0.70 V where 0.50 V was asked for, and the swing-extreme operating point
   came out mirrored. The offsets now come from independent sources, and the
   gain at mid-swing rose from 63 to 69 dB at tt once the inputs sat at their
   true hold-phase level.

Dead reference in the loop bench at ss_cold
   With the common-mode copy of the core in the same netlist, the operating
   point at ss_cold fell into the reference's dead state. Node sets on the
   copy's inputs and outputs let it find the live state. The loop benches
   now measure the common-mode loop on the core itself and have no copy.
   The noise bench's schematic copy, which gives the gm figures, carries the
   same node sets.

Offset voided the settling runs
   With mismatch the untrimmed offset reached 8 mV, 2% of the input, and the
   validity check on each held output voided the runs. The check is now on
   the held step between the two samples, since the offset is not bound.

Settling bench too slow at 200 kS/s
   A fixed 2 ns maximum step made the 200 kS/s run take over five minutes of
   CPU. The step is now 1% of the clock period in the settling and function
   benches, which the clock edges' own steps outnumber. At 2 MS/s and tt
   this took 14% off a settling run and 15% off a function run, and moved
   their figures by under 2 uV.

CMFB margin read at a resonance
   The 1 GH DC path on vcmfb rang with the 150 fF of sense capacitors near
   13 Hz. The common-mode loop gain crossed 0 dB at 11 Hz, and the loop
   benches read the margin there. The paths are now 1e15 H, which ring near
   0.02 Hz, and a run whose loop gain crosses 0 dB falling more than once is
   void. At loop_2m and tt the margin now reads 87.7 degrees at 11.9 MHz.

Reference nodes left singular at ss_cold
   With the reference's clocks held still, several start-up nodes (pump_m,
   kick_m, kick_g, charge, charge_m, flag_m and replica_u) sit between two
   off transistors. At -40 C their leakage was too small for the matrix, so
   Newton, gmin and source stepping all failed, and ngspice fell back to a
   transient operating point with the DC-path inductors open. The reference
   was then dead and the outputs sat at 37 mV. The small-signal benches now
   set rshunt to 1 Tohm, turn the transient fallback off, and void a run
   whose inductors carry voltage or whose reference is out of regulation.

Bias bench over the CPU budget
   Two clean-clone CI runs took 10,856 and 12,122 CPU-seconds against
   12,000, and the nine bias runs were 55% of that, mostly in the steps at
   the clock edges. A maximum step of 5% of the period instead of 2% made
   the solver stop with timestep too small on vref at 161 us. Reltol 1e-3
   halved the cost but stopped two of nine runs the same way. A 1 Tohm path
   from every node to ground cleared both but raised the 200 kS/s current
   by 0.26%, since the reference OTA's Gm of a few nS turns picoamperes on
   its integrator into offset, and 100 Tohm left one run stopping. The bias
   bench now runs reltol 1e-3 with a 10 Tohm path. The next clean-clone CI
   run took 8,877 CPU-seconds, 3,550 of them in the nine bias runs.

Start-up nodes after the latch
   The start-up latch and the inverted clk_b added two nodes to the
   reference. Left out of the nodesets, the loop bench's operating point
   failed at ss_cold_high and at ss_cold with bcs passives. Named on the
   main copy of the reference only, it failed at ss_cold. Every copy of the
   reference now names them. The loop and noise benches then converged at
   all eleven corners. On the netlists of 01ac6bc the loop benches failed
   again at ff_cold_high at both rates and at ss_cold with bcs passives at
   200 kS/s. Since the loop benches lost their copy of the core, they
   converged at all eleven corners on the schematic core of bc5fa75, and so
   did the noise bench with its new copy. The crossed corners were not run
   on the extracted core.

Core layout
-----------

These failures were met while drawing the core with layout/sh_core.tcl. Each
was found by the sign-off's DRC or LVS on the drawn core, by Magic itself, or
by a bench on the extracted core.

Units overlapped their neighbours
   The first layout read each unit's source and drain columns from the
   generator's labels. A unit of two fingers labels only two of its three
   columns, so the script measured it one finger short and placed the next
   unit over it. DRC gave 754 contacts on gate poly (Cnt.j) and 263 short
   contact bars (CntB.a1). The columns now come from the diffusion contacts,
   named drain and source in turn from the left.

Narrow fingers had too little first metal
   The generator's Metal1 on a 0.3 um or 0.5 um finger is under 0.09 um²
   (M1.d). Growing it upwards brought it within 0.14 um of the gate contact
   (M1.b). It now grows 0.25 um downwards, away from the gate contact.

TopVia1 cuts sat at the pad edge
   A TopVia1 painted over the whole 1.8 um pad of a capacitor's top plate
   gave cuts 0.1 um inside the TopMetal1 edge, where 0.42 um is needed
   (TV1.d). The via is now drawn 0.62 um square in the middle of the pad.

A failed script left a zero exit status
   Magic reports an error in a batch script and exits with status 0, so a
   broken script would have left the previous GDS in place. The script now
   sources itself inside a catch and exits with status 1 on any error. A
   procedure named snap had also hidden Magic's own snap command.

The extraction needed its own file to exist
   `signoff extract` on the core's configuration refuses to run while the
   merged netlist that the configuration names does not exist yet. The
   extraction now runs on layout/extraction.toml, which names the layout
   but no extracted netlist.

Clock edges kicked the common-mode loop
   On the first extraction a signoff sim run of the bias bench at tt read
   an in-period ripple of the OTA current of 2.6% at 200 kS/s and 2.3% at
   2 MS/s, against 0.13% and 0.06% in a run of the same netlists with the
   schematic core. vcmfb had 6.7 fF to phi2, from the gate
   columns of the CMFB switches beside it, and the channels in name order
   put vcmgate beside vbn with 20 fF. Each clock edge moved vcmfb by 14 mV
   and vbn by 12 mV, and the common-mode loop took about a microsecond to
   recover. The channels now order the common-mode nets first, the bias
   nets between vss and vdd and the clocks last. The switches stand so that
   no clocked gate column is beside vcmfb or vbn, and each switch has its
   quiet side away from its gate column. vcmfb now has 0.17 fF to phi2,
   and the ripple is 0.11% and 0.047% at tt in the clean-clone run of
   3de0c39.

A solver stop on vref came back on the drawn core
   The bias bench at ff_hot stopped with timestep too small on vref 10.9 us
   into the 200 kS/s run, in the second period after enable. A trtol of 2
   cleared it with the same CPU time, while a reltol of 1e-4 also cleared
   it and took 48% longer. The bias bench now runs trtol 2.

The two branches saw different wiring
   With the signal tracks in name order, foldn had enb beside it and foldp
   had foldn, so the n-side folding node carried 111 fF of wiring against
   92 fF on the p side, and biasn 37 fF against 28 fF. The signals of the
   two branches now stand in pairs, p beside n, and the enable nets beside
   vdd. The folding nodes now carry 94 and 96 fF, and no pair differs by
   more than 9 fF.

Model
-----

The model's figures below come from signoff sim runs of the model bench on
the extracted core of 55d6436 and its successors, whose circuits are those of
the final design.

The plain voltage ratio was not the open-loop gain
   The first network deck read the OTA's gain as the ratio of its output to
   its input voltage under the loop's voltage injection. Above the crossover
   that ratio is set by the injection source and the load, and it levelled
   off near -2.6 dB, so the two-pole fit found a crossover at 17.6 MHz with
   a lag of 50 degrees at tt. The deck now writes the loop gain from a
   voltage and a current injection (Middlebrook), and the open-loop gain is
   that loop gain over the feedback factor: 68.3 dB, poles at 3.08 kHz and
   145 MHz, and a crossover at 8.04 MHz with 93.2 degrees of lag at tt.

The transient stopped at once on the common-mode path
   The two steps of the network deck stopped in their first time step with
   timestep too small, reported on vref, at the schematic and the drawn core
   alike. With the common-mode DC path at 1e15 H, vcmfb fell from 0.27 V to
   0 V in the first 2 fs. A path of 1e3 H or less runs, and one of
   1e6 H or more stops. The transients now set that path to 1e3 H, whose
   current changes by under 1 pA over a run, and the input paths keep their
   1e15 H, which leave the held charge alone.

A low-frequency lead broke the flat-start check at ff_hot
   At ff_hot the loop gain rises by 0.65 dB from 100 Hz to 355 Hz with a
   phase lead of 22 degrees at 100 Hz, since leakage on the floating input
   nodes forms a high-pass corner near 100 Hz. The fit took the DC gain
   from the first point and stopped. It now takes the top of the flat
   start at or below 1 kHz, and normalises the phase there.

Two schematic-view runs stopped on vref at ss_cold
   For the datasheet's schematic column every bench ran at each corner on
   the schematic core, whose wire loads were removed when it was drawn. At
   ss_cold the bias bench stopped 31 us into its 200 kS/s run and
   settle_200k at 141 us, both with timestep too small on vref, as in the
   earlier solver-stop notes. The same benches run to the end on the
   extracted core, which carries its wiring capacitance and is the view
   that is signed off. No fix was tried, since the schematic core is no
   longer simulated in sign-off, and the two cells stand on the pending
   list.
   Once the bias and the OTA were rebuilt for the hold noise at 200 kS/s,
   the schematic view stopped the same way in the bias bench at ss_hot and
   in settle_200k at ss_cold and ss_hot, while the bias bench at ss_cold
   ran to the end.

The network transients stopped at their first timepoint
   Once the bias and the OTA were rebuilt for the hold noise at 200 kS/s,
   the planted fault's network deck stopped at ff_hot in the clean-clone CI
   run of a444a89, with timestep too small at the first timepoint on vref,
   so the fault did not count as caught, and the schematic view's deck
   stopped at tt. Rerun at six temperatures a few hundredths of a degree
   apart, the deck stopped in 5 of 12 runs at those two points, and the
   former circuit's deck in 1 of 12, so the deck had been fragile before.
   KLU ran all 36 such transients but failed every operating point at
   ss_cold. With the transients' DC paths at 1e3 H on the common-mode and
   reference paths and 1e6 H on the inputs in place of 1e15 H, the deck
   stopped in 1 of 48 runs over eight decks. A second attempt with another
   print step stopped in the schematic view at tt as the first had, while
   1e4 H and 1e7 H stopped in 1 of 48 runs, never in the same run as the
   first values, and ran that case. The bench now runs the deck once more
   with those values when it stops on its time step. The steps agree with
   those of the 1e15 H runs within 0.5 uV.

The first planted fault voided the network run
   The first fault for the model's own row gave the OTA tail 10 fingers in
   place of 30, in both the schematic and the layout script. The sinks then
   carried far more than the tail and its branches, the output common mode
   left vocm by more than 10 mV, and the network deck voided its run, which
   is not a catch. The fault now halves the reference's output copy, which
   scales every OTA current alike. At tt the transistor error at 2 MS/s
   rises from 0.0056 to 2.3 mV and the model's from 0.0046 to 1.9 mV.

The planted fault voided its run at ss_cold
   In the first clean-clone CI run with the model, the fault's model bench
   stopped at ss_cold: the operating point of the core with its outputs
   held failed Newton, gmin and source stepping at half the bias current,
   so the fault was not counted as caught although tt, ss_hot and ff_hot
   missed the row. A nodeset of vdd/4 on vcmfb, which no run needed, was
   the cause. Without it the deck converges at all four corners with and
   without the fault, and the figures of the fault-free runs are unchanged.
   The fault's model error at ss_cold is then 0.73 mV.

The bench's error check never matched
   The model bench fails a deck whose log holds a line starting with Error
   or Fatal. Its pattern ended in \b, which in Tcl's regular expressions is
   a backspace, not a word boundary, so no such line ever matched. The
   tests of tests/model_bench.test, which run the bench against a stand-in
   for ngspice, found it. The pattern now ends in \y. No log of the model
   bench in the CI run of 13773fc, with or without the planted fault, and
   none of the schematic view, holds such a line, so their figures stand.

The time constant fit found no samples under a fault
   The settling time constant was first fitted where the error lay between
   10% of the step and 20 times the end-of-hold error. Under the fault the
   end-of-hold error was 2.3 mV, so the window held no sample and the run
   stopped. The fit now spans 10% to 0.1% of the step.

The model settled 33% fast at the stressed point
   With the slew rate read from 10% to 50% of the 0.8 V step and the linear
   loop taking over with the output's slope kept, the model's error at half
   a hold was 2.83 mV against 4.23 mV on the transistors at tt, and the
   stressed agreement was 1.01 to 1.34 at the four corners. The input pair
   leaves full steering gradually. The transistors' slope falls from
   5.1 V/us at 5 ns to 4.1 V/us where Vlin/beta of the step is left, so the
   transistors reach the hand-over about 4 ns after the model. Two changes
   followed. The slew rate is now the mean over the part of the 0.8 V step
   that the model slews, from 10% of the step to where Vlin/beta of it is
   left (4.86 V/us at tt). The linear loop now takes over from rest, as in
   the piecewise model of "Modeling and nonlinear analysis of 14 bit
   100MS/s pipelined ADC", section 1.1. The stressed agreement is then 0.58
   to 0.77 at the four corners, with the model still 17% to 23% fast there,
   and the agreement at the full hold is at most 0.057.

