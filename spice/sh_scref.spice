* Switched-capacitor current reference
.subckt sh_scref vdd vss en clk_a clk_b vref iref

* Invert the enable
XMEP enable_n en vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ logic
XMEN enable_n en vss vss sg13_lv_nmos w=0.3u l=0.13u $ logic

* Invert clk_b for the share switch's dummy and the timer
XMCP clock_b_n clk_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ logic
XMCN clock_b_n clk_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ logic

* Decouple the reference input
* Without it the 1 kohm source and the cascode and bridge gates form a stiff node, and the solver
* stopped on vref at ss_hot. The time constant stays near 1 ns.
XCV vref vss cap_cmim w=25.8u l=25.8u $ 1 pF

* Switch Cref between x and ground
XMSA x clk_a cref vss sg13_lv_nmos w=0.8u l=0.13u $ settles within clk_a at 2 MS/s ss_cold, about 0.6 nA off at ff_hot
XMSB cref clk_b vss vss sg13_lv_nmos w=0.8u l=0.13u $ empties Cref within clk_b at 2 MS/s ss_cold
XCR1 cref vss cap_cmim w=25.8u l=25.8u $ Cref, one sampling unit
XCR2 cref vss cap_cmim w=25.8u l=25.8u $ Cref, one sampling unit

* Hold x
XCH1 x vss cap_cmim w=25.8u l=25.8u $ hold, 1.5 Cref in all
XCH2 x vss cap_cmim w=25.8u l=25.8u $ hold
XCH3 x vss cap_cmim w=25.8u l=25.8u $ hold

* Source and its copies
XMS source_d gate vdd vdd sg13_lv_pmos w=16u l=2u ng=16 $ W/L 8 in 1 um fingers, 25 mV more OTA output room than W/L 16 at ff_hot
XMO copy_d gate vdd vdd sg13_lv_pmos w=16u l=2u ng=16 $ ratio 1 to the source
XMB bias_copy gate vdd vdd sg13_lv_pmos w=1u l=8u $ ratio 1/64, OTA tails in operation
XMBC bias_copy run_n bias vss sg13_lv_nmos w=0.3u l=0.13u $ open during start-up, short for leakage
XMT replica gate vdd vdd sg13_lv_pmos w=8u l=2u ng=8 $ ratio 1/2, large against the replica's leakage at ff_hot 200 kS/s

* Cascode the source and its output copy from vref
* Both drains then sit at vref plus one gate voltage, and the steps on x no longer reach gate.
XMSC x vref source_d vdd sg13_lv_pmos w=32u l=1u ng=16 $ cascode, equal to its partner
XMOC iref vref copy_d vdd sg13_lv_pmos w=32u l=1u ng=16 $ cascode, equal to its partner

* Filter gate, proportional and integral
* The switched capacitor between gate and the filter acts as a resistor of one period over
* 2 pF, so the loop's zero follows the clock rate. It damps the loop at ss_cold 200 kS/s, where
* a plain integrator overshoots a vref step by about 29%. A bypass joins gate and the filter
* during start-up, which the kick and the replica were tuned for, and stays closed through the
* first clk_b after the hand-over. The source is in weak inversion at fast cold corners, where
* the share switch's feedthrough alone stepped gate by 0.2 mV and rippled the current by 1%,
* so a half-size dummy on gate cancels it.
XCF1 filter vdd cap_cmim w=25.8u l=25.8u $ integral, 2.5 pF in all, 5 pF with the rest as in start-up
XCF2 filter vdd cap_cmim w=25.8u l=25.8u $ integral
XCF3 filter vdd cap_cmim w=18.2u l=18.2u $ integral
XCS1 share vdd cap_cmim w=25.8u l=25.8u $ proportional, 2 pF in all
XCS2 share vdd cap_cmim w=25.8u l=25.8u $ proportional
XCG gate vdd cap_cmim w=18.2u l=18.2u $ 0.5 pF, smooths gate between shares
XMZA gate clk_b share vdd sg13_lv_pmos w=0.3u l=0.13u $ shares with gate outside clk_b
XMZD gate clock_b_n gate vdd sg13_lv_pmos w=0.15u l=0.13u $ dummy, half of XMZA, takes back its channel and overlap charge
XMZB share clk_a filter vdd sg13_lv_pmos w=0.3u l=0.13u $ shares with the filter outside clk_a
XMZS gate bypass_n filter vdd sg13_lv_pmos w=1u l=0.13u $ bypass during start-up and one clk_b after

* Bias the OTA tails
* The degeneration multiplies any mismatch of the tail or load currents into an input offset
* of about I Rb / 2 per unit of current error, and that offset moves Iref. The tails therefore
* carry Iref/64 with bridges 2.75 times wider than at Iref/16, which keeps most of the OTA's Gm and
* cuts the offset per unit of current error by nearly three, and the tails and loads are long for
* matching. At W/L 1/16 the
* tails leak 0.6 nA with the bias near zero, so the pumped charge sets the start-up slew.
XMBD bias bias vss vss sg13_lv_nmos w=2u l=32u $ diode for both tails, same unit as the tails
XMT1 tail_x bias vss vss sg13_lv_nmos w=2u l=32u $ tail, Iref/64, 64 um2 for 0.5 mV of Vt spread
XMT2 tail_r bias vss vss sg13_lv_nmos w=2u l=32u $ tail, Iref/64, 64 um2 for 0.5 mV of Vt spread

* Degenerate the NMOS pair with two bridges
* Each bridge is four pair-length units in series, one gated by each input, so the
* degeneration follows the pair current and is symmetric.
XM1 load sense tail_x vss sg13_lv_nmos w=16u l=1u ng=16 $ input, weak inversion at 0.4 V
XM2 gate vref tail_r vss sg13_lv_nmos w=16u l=1u ng=16 $ input, weak inversion at 0.4 V
XMBR1 tail_x vref bridge_r1 vss sg13_lv_nmos w=2.75u l=1u $ bridge, W/L 1/23 of the pair, Gm 0.7 to 0.9 of that at Iref/16 for damping at ss_cold
XMBR2 bridge_r1 vref bridge_r2 vss sg13_lv_nmos w=2.75u l=1u $ bridge
XMBR3 bridge_r2 vref bridge_r3 vss sg13_lv_nmos w=2.75u l=1u $ bridge
XMBR4 bridge_r3 vref tail_r vss sg13_lv_nmos w=2.75u l=1u $ bridge
XMBS1 tail_x sense bridge_s1 vss sg13_lv_nmos w=2.75u l=1u $ bridge, W/L 1/23 of the pair, Gm 0.7 to 0.9 of that at Iref/16 for damping at ss_cold
XMBS2 bridge_s1 sense bridge_s2 vss sg13_lv_nmos w=2.75u l=1u $ bridge
XMBS3 bridge_s2 sense bridge_s3 vss sg13_lv_nmos w=2.75u l=1u $ bridge
XMBS4 bridge_s3 sense tail_r vss sg13_lv_nmos w=2.75u l=1u $ bridge
XML load load vdd vdd sg13_lv_pmos w=2u l=4u $ load, 8 um2 for matching, four times the area of the first cut
XMG gate load vdd vdd sg13_lv_pmos w=2u l=4u $ load, equal to its partner

* Show the OTA the end-of-clk_a level of x, or the replica during start-up
* The two-step hold gives the OTA a flat level, so the sawtooth on x leaves no ripple on gate.
* At the hand-over, sense still holds a point of the replica's sawtooth and shares it with
* held. With 0.1 pF on held that first sample read 20 to 40 mV below x and kicked the current
* 5 to 20% high, and with 0.3 pF it still lifted the 200 kS/s current at ss_cold by about
* 9 points. A small lift remains, which helps the slow 2 MS/s loop at ss_hot.
XMHX x clk_a held vss sg13_lv_nmos w=0.3u l=0.13u $ samples x during clk_a, short for leakage
XMHB held clk_b held_m vss sg13_lv_nmos w=0.3u l=0.13u $ passes the sample during clk_b
XMHC held_m run_n sense vss sg13_lv_nmos w=0.3u l=0.13u $ open during start-up
XCHD held vss cap_cmim w=20u l=20u $ 0.6 pF, twice the former 0.3 pF, so a replica level left on sense moves the first sample half as far
XMRS sense run replica vss sg13_lv_nmos w=0.3u l=0.13u $ off in operation

* Hold the loop dead while disabled
XMGU gate en vdd vdd sg13_lv_pmos w=0.3u l=2u $ source off, long so that it leaks 0.08 nA into gate
XMBU bias enable_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ tails off, short for leakage
XMRU replica enable_n replica_u vss sg13_lv_nmos w=0.3u l=0.13u $ replica empty, stacked against leakage
XMRV replica_u enable_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ replica empty, stacked against leakage
XMFU flag enable_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ flag empty
XMTU timer enable_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ timer restarts

* Kick gate down a step a period until the current reaches about Iref/5
* The flag ramps from zero each clk_b, so its peak follows the current.
* A copy of the source feeds the kick cap, so while the cap shares with gate the copy returns
* charge, and a step that lands high is pulled back in the same clk_a. The switches to gate
* are PMOS because gate sits within 0.2 V of vdd at ff_hot, with NMOS halves for the low levels.
* At 2 MS/s and ss_cold the PMOS switches alone, with gate near 0.7 V, shared the kick cap too
* slowly, and the kick took 11 periods instead of 7. A shorter XMK3 was as fast, but it leaked
* 0.1 nA into gate at ff_hot and lowered the 200 kS/s current by 2%. The timer counts only after
* the trip, so the hand-over always finds the kick stopped. A second switch gated by run_n once
* stopped it too, but the node between the two then floated for good after the hand-over.
XMF flag gate vdd vdd sg13_lv_pmos w=1u l=2u $ ratio 1/16
XCFL flag vss cap_cmim w=2u l=2u $ 6 fF, sets the trip near Iref/5
XMFH flag kick_run flag_p vdd sg13_lv_pmos w=0.3u l=1u $ holds the flag once tripped, long to keep the latch edge slow
XMFE flag_p enable_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ releases the flag while disabled
XMF1 flag clk_a flag_m vss sg13_lv_nmos w=0.3u l=0.13u $ empties the flag
XMF2 flag_m kick_run vss vss sg13_lv_nmos w=0.3u l=0.13u $ stops once tripped
XMKC kick gate vdd vdd sg13_lv_pmos w=32u l=2u ng=32 $ ratio 2, limits a late step to about Iref/2 at tt
XMK1 kick clk_b kick_e vss sg13_lv_nmos w=0.3u l=0.13u $ empties the kick cap
XMK4 kick_e kick_run vss vss sg13_lv_nmos w=0.3u l=0.13u $ stops once tripped
XMK2 kick clk_b kick_m vdd sg13_lv_pmos w=0.3u l=0.13u $ shares with gate outside clk_b
XMK6 kick clk_a kick_m vss sg13_lv_nmos w=0.3u l=0.13u $ shares during clk_a, low levels where XMK2 stops
XMK3 kick_m kick_done gate vdd sg13_lv_pmos w=0.3u l=2u $ stops once tripped, long for leakage into gate
XMK5 kick_m kick_run gate vss sg13_lv_nmos w=0.3u l=0.13u $ stops once tripped, low levels, far off after the kick
XCK kick vss cap_cmim w=18.2u l=18.2u $ 0.5 pF, 6% of the gate voltage a step, reaches the flag within 7 periods
XMN1 kick_p flag vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ NOR
XMN2 kick_run enable_n kick_p vdd sg13_lv_pmos w=0.3u l=0.13u $ NOR
XMN3 kick_run flag vss vss sg13_lv_nmos w=0.3u l=0.13u $ NOR
XMN4 kick_run enable_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ NOR
XMD1 done_p kick_run vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ NOR
XMD2 kick_done enable_n done_p vdd sg13_lv_pmos w=0.3u l=0.13u $ NOR
XMD3 kick_done kick_run vss vss sg13_lv_nmos w=0.3u l=0.13u $ NOR
XMD4 kick_done enable_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ NOR

* Drain the replica once a period during start-up
* The replica holds far less than x, so it follows the current within a period. It settles where
* the pump takes the copy's charge, near Iref. At 2 MS/s and ss_hot the start-up loop through
* the replica closes with a time constant of about five periods and ends a few per cent low, and
* the main loop takes about ten periods a time constant to close the rest, so the pump is sized
* for the least shortfall there against the overshoot at ff_hot and 200 kS/s.
XMP1 pump clk_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ empties the pump cap
XMP2 pump clk_a pump_m vss sg13_lv_nmos w=0.3u l=0.13u $ shares with the replica
XMP3 pump_m run replica vss sg13_lv_nmos w=0.3u l=0.13u $ stops after start-up
XCP pump vss cap_cmim w=30.9u l=30.9u $ 1.44 pF, brings periods 30 to 40 at 2 MS/s and ss_hot within 0.9% of final
XCRP replica vss cap_cmim w=17.8u l=17.8u $ 0.48 pF, keeps the replica below 0.7 V, so its copy stays saturated at 1.08 V

* Invert clk_a for the timer and the bypass
XMAP clock_a_n clk_a vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ logic
XMAN clock_a_n clk_a vss vss sg13_lv_nmos w=0.3u l=0.13u $ logic

* Open the bypass at the first clk_a after the hand-over
* Run falls at the start of clk_b, when the tails still carry the last start-up charge. Gate
* alone on 0.5 pF then took the first sample of x and kicked the 200 kS/s current 7 to 13
* points up. This gate passes run_n only during clk_a, so gate and the filter stay joined
* through that clk_b.
XMBN run_n clk_a bypass_n vss sg13_lv_nmos w=0.3u l=0.13u $ passes run_n during clk_a
XMBP run_n clock_a_n bypass_n vdd sg13_lv_pmos w=0.3u l=0.13u $ passes run_n during clk_a, full swing

* Count periods after the kick
* The count cap is charged from kick_done, so nothing is pumped while disabled. The timer steps
* during clk_b, so the hand-over never meets the pump's share at the start of clk_a. A hand-over
* 9 periods after the kick left the current 18% low at 2 MS/s and ss_hot, and 1.4% low at
* period 30. After 19 periods the start-up loop has closed to within about 3%. The count
* charges to vdd through a PMOS and shares through a full transmission gate, so the timer rises
* towards vdd. An NMOS pass alone stopped near vdd minus its threshold, within 25 to 75 mV of
* the run NOR's threshold at ss_cold, and a PMOS pass alone moved a fixed charge a step while
* the timer lay below its threshold. The count charges in clk_a and shares in clk_b, because
* switches driven by complementary copies of one clock would overlap for an inverter delay.
XMZ1 count clock_a_n kick_done vdd sg13_lv_pmos w=0.3u l=0.13u $ charges the count cap during clk_a
XMZ2 count clk_b timer vss sg13_lv_nmos w=0.3u l=0.13u $ adds it to the timer during clk_b, low range
XMZ3 count clock_b_n timer vdd sg13_lv_pmos w=0.3u l=0.13u $ adds it to the timer during clk_b, high range
XCZ1 count vss cap_cmim w=4u l=4u $ 25 fF, one step
XCZ2 timer vss cap_cmim w=21.2u l=21.2u $ 0.68 pF, trips 14 to 19 periods after the kick, by period 27

* Decide start-up from the timer
XMR1 run_p timer vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ NOR
XMR2 run_raw enable_n run_p vdd sg13_lv_pmos w=0.3u l=0.13u $ NOR
XMR3 run_raw timer vss vss sg13_lv_nmos w=0.3u l=0.13u $ NOR
XMR4 run_raw enable_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ NOR
XMI1 run_n run_raw vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ sharpens the slow timer edge
XMI2 run_n run_raw vss vss sg13_lv_nmos w=0.3u l=0.13u $ sharpens the slow timer edge
XMI3 run run_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ logic
XMI4 run run_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ logic

* Latch the hand-over
* The timer crosses the NOR's threshold within a step, and near it run_raw and run_n sat at
* mid-rail for up to half a period. Run then rose again for one clk_a and the start-up took
* the loop back, which kicked the current up to 16% high. Once run falls, this pair lifts the
* timer to vdd.
XMRL1 timer run latch_p vdd sg13_lv_pmos w=0.3u l=1u $ lifts the timer once run falls, long for leakage before
XMRL2 latch_p enable_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ releases the latch while disabled

* Feed the OTA tails a small charge a period during start-up
* The charge lands at the start of clk_b, when the replica still shows its end-of-clk_a level.
* It sets the start-up slew. At 24 fF the 2 MS/s start-up at ss_hot left periods 30 to 40
* 1.1% below final, and at 32 fF the 200 kS/s start-up at ff_hot overshot by 10%.
XMQ1 charge clk_b en vdd sg13_lv_pmos w=0.3u l=0.13u $ refills during clk_a
XMQ2 charge clk_b charge_m vss sg13_lv_nmos w=0.3u l=0.13u $ dumps during clk_b
XMQ3 charge_m run bias vss sg13_lv_nmos w=0.3u l=0.13u $ stops after start-up, short for leakage
XCQ charge vss cap_cmim w=4.3u l=4.3u $ 28 fF, about twice the final tail current

* Load routed nodes
* The kick latch nodes carry their wire loads too. Without them the solver stopped with
* timestep too small while the latch flipped at ss_cold.
XCW1 x vss cparasitic c=5f
XCW2 gate vss cparasitic c=5f
XCW3 iref vss cparasitic c=5f
XCW4 kick_run vss cparasitic c=5f
XCW5 kick_done vss cparasitic c=5f
XCW6 kick_p vss cparasitic c=2f
XCW7 flag_p vss cparasitic c=2f

* Load the switch stacks that float after the hand-over
* Each of these nodes lies between a clocked switch and one that stays off after the hand-over,
* so it floats for half of every period on its junctions alone.
XCW8 pump_m vss cparasitic c=2f
XCW9 charge_m vss cparasitic c=2f
XCW10 flag_m vss cparasitic c=2f
XCW11 kick_e vss cparasitic c=2f
XCW12 kick_m vss cparasitic c=2f
XCW19 bypass_n vss cparasitic c=2f

* Load the bridge chains' inner nodes
* Each lies between two devices far below threshold. With junctions alone, ngspice stopped
* with timestep too small in a mismatch sample of the bias bench.
XCW13 bridge_r1 vss cparasitic c=1f
XCW14 bridge_r2 vss cparasitic c=1f
XCW15 bridge_r3 vss cparasitic c=1f
XCW16 bridge_s1 vss cparasitic c=1f
XCW17 bridge_s2 vss cparasitic c=1f
XCW18 bridge_s3 vss cparasitic c=1f
.ends sh_scref
