# Design notes

Each entry is a failure met while designing, with its cause and the fix that went in.

## Divide-by-2

**Reset fought the running clock.** While ck is high during reset, the master latch's clocked inverter drives against the reset devices. With 2-fin pmos reset devices the master node reached only 0.42 V at tt and 0.38 V at ss, and I sat at 40 mV at ss. The pmos reset device and its tied-off twins went to 4 fins, which brings the node to 0.53 V at ss and I to about 1 mV.

**Buffered duty was low.** With equal fins the buffered duty was 48.9% at tt, because three inversions put two pmos pull-ups in the rising path and the pmos is 10 to 20% weaker per fin. A stronger second-stage pmos made it worse. The last buffer stage went to 38 pmos against 32 nmos fins and the divider's output inverter to 5 nmos against 4 pmos, which gives 49.4 to 50.2% over the corners.

**Slow buffer edges at ss.** A 24-fin last stage rose in 53 ps at ss into 50 fF. It went to 38/32 fins, which gives 37/33 ps.

**Floating bench ground.** The first divider check found no operating point (NaN on every node) because the bench's VSS was not tied to ground. A 0 V source now ties it.

## Divider bench

**Every seed drew the same offsets.** benches.spice.run_deck wrote the seed option after the corner header's own, and ngspice keeps the first seed option it reads, so all eight seeds of the first divider run gave identical figures. run_deck now leaves the header's seed line out when it is given a seed, and a test checks that two seeds draw differently.

**A kicked ring skewed ck for nanoseconds.** Kicked from the rails, each bank plate starts up to VDD/2 away from its running bias and settles through its bias resistor with a time constant of about 1.1 ns. Meanwhile ck's duty moved the spacings by an alternating 1.2 ps at 0.7 ns, still 0.12 ps at 3.6 ns. The deck now starts the ring nodes at mid-rail with a 50 mV kick on p0 and n0, which puts every spacing within 0.05 ps of its settled value from the first I cycle after 0.7 ns.

**First time point failed.** With the ring at mid-rail, ck and ckb sat between the rails at the operating point, and two runs in about two hundred stopped with "Timestep too small; initial timepoint" in the divider's master latch. The deck now also sets the first output stage's nodes to the levels the kick gives (xck high, xckb low), so that the divider starts from a clean clock.

**Spacing error over 3 ps at ss with doubled wires.** With the first cut's sizes the bench gave 2.76 ps at ss and 3.01 ps at ss with every wire load doubled, against 3 ps. Sixteen seeds of a copy of the deck at ss reached 4.15 ps, with an rms of each seed's worst spacing of 2.49 ps. With mismatch on one group at a time the rms was 1.01 ps from the VCO's output stages (16 seeds), and 1.04 ps from the divider, 1.74 ps from the buffers and 0.1 ps from the loads (8 seeds). The buffers' last stage alone gave 1.47 ps. A threshold offset moves an edge by a share of the stage's delay and by the offset over the input's slope, so the slow stages were made faster. The buffers went to 6, 24 and 22, and 116 and 84 fins, the latches' clocked inverters to 5 fins with reset devices of 4 and 7 fins so that reset still wins, and the VCO's first output stage to 16 and 8 fins and its second to 24 and 12. The cross-coupled pair stayed at 4 and 2 fins, since a 6 and 3-fin pair raised the VCO's share to 1.45 ps. The same sixteen seeds now give 0.71 ps from the VCO, 0.82 ps from the divider, 1.15 ps from the buffers and 1.82 ps with all of them, 3.29 ps at worst. The bench's eight seeds give 2.29 ps at ss and 2.52 ps at ss with doubled wires (commit e359f52).

**PHY duty low after the buffer change.** With a 100-fin pmos in the last stage the duty without mismatch was 49.76, 49.62 and 49.78% at tt, ss and ff, since the larger last stage moved the balance between the rising and falling delays. A 116-fin pmos gives 50.01, 50.03 and 49.95%.

**Divider bench over its CPU budget.** In the two-core run T (commit 1fdf460) the divider bench took 300 to 345 s a corner and wire load, about 11 core-minutes a corner for both wire loads against the plan's 8 on the slower machine, and held both cores for the first 16 minutes. Each run spent 5.3 s of its 15.4 CPU-s (2.4 GHz, tt, seed 1) at the operating point, where the monitor front end's tied trim varactors leave a node singular, so that plain Newton, dynamic gmin stepping and true gmin stepping each failed before source stepping converged. The deck now goes to source stepping at once (noopiter, gminsteps 0), and the edges are read from 0.5 ns instead of 0.7 ns, 0.2 ns after the divider's reset is released. The same run then takes 10.0 CPU-s. Against run S every seed's spacings moved by at most 0.06 ps at tt and ss and 0.25 ps at ff, and its duties by at most 0.04 points (the bench by hand at each corner, schematic). The ff move is the window's and not the operating point's. At ff and 2.4 GHz the spacings still wander by about 0.1 ps from one window to the next at 3 ns, and seed 2's I-Q spacing read 0.40, 0.65 and 0.46 ps from 0.5, 0.7 and 3 ns with either operating point (seeds 2 and 4 by hand, commit 1fdf460). At tt at 2.4 GHz from 0.5 ns the old deck read every spacing of the eight seeds within 1e-4 ps of its 0.7 ns reading. In the two-core run W (commit 0226dec) the bench took 209 to 242 s a corner and wire load, about 7.6 core-minutes a corner for both wire loads, on a machine whose fixed deck ran 921.7 s against run T's 633.3 s.

**Output stages without mismatch.** The deck set sigvt_output={sigvt} on the oscillator's instance line, and ngspice evaluates an instance's parameter expressions in the subcircuit's own scope, where sigvt was 0, so the VCO's output stages carried no mismatch in every divider run before the ring's core was mismatched (a two-resistor deck by hand shows it). sigvt_output is gone, and the decks pass sigvt to the whole oscillator.

**I/Q spacing over 3 ps with the ring's core mismatched.** The bench held the ring's core nominal so that it kept its tuning point. With every device mismatched it read 3.33, 4.22 and 2.83 ps at tt, ss and ff, and 4.33 ps at ss with wires doubled (the bench by hand on the oscillator of commit 79d196d, schematic). The ring's offsets make its two half periods unequal, so ck's duty departs from 50%, and since the master latch follows ck and the slave ckb, Q and QB move against I and IB by the duty error, with alternating signs in the four spacings. The seeds' own offsets also move I by up to 2% from the tuning point, so a seed more than 1% off runs again with vctrl moved by the local k_f. Three repairs were tried. (1) p0 and n0 through 10 fF into the first output inverters, each with a resistor from its output to its input: with 10 kOhm ss read 2.65 ps, but at ff and 1.6 GHz the resistor pulled the input back across its threshold during the long half periods and ck's edges moved by 9.7 ps (8.66 ps spacing), and with 50 kOhm the bias took about 4 ns to settle, two to three times each run's cost. (2) The same coupling with the input biased through 10 kOhm from a 10 kOhm and 20 fF low-pass of its own output, which went in. With self-biased inputs the cross-coupled pair between the first stages made them a multivibrator at about 3.7 GHz whenever the ring stood still, so it is gone, two 4-fin holds put the mean nodes at the rest levels, and the watchdog reads p0 and n0, since ck and ckb settle at mid-rail when the ring stands still. (3) A duty loop with an amplifier was worked out and not simulated, since its offset of 7 to 14 mV over 0.7 V is 1 to 2% of duty, 2 to 4 ps at 4.8 GHz. With (2) the bench reads 1.87, 2.36 and 1.73 ps, and 2.51 ps at ss with wires doubled. Over seeds 1 to 16 at ss, each against the same seed with the VCO nominal, the VCO's share fell from 1.67 to 0.82 ps rms. Adding devices to vco.sp moves every later mismatch draw, so the bench's seeds are not the same circuits before and after.

**Divider bench cost after the repair.** The output stages' bias learns the ring's offsets over about 1 ns from the deck's mid-rail start, so the edges are read from 1 ns instead of 0.5 ns (within 0.05 ps of a reading from 2.5 ns), and a run takes about 13 CPU-s against 10 at ss. With two seeds of eight retuned on each channel, a corner and wire load took about 400 s against 240 (by hand, one core each). The doubled-wire runs now take the 2.4 GHz channel alone, which the rows judge.

## VCO

**Ring stuck at start-up.** Enabling from a rest state with every node high let the ring settle into the even-ring latch state (each p node equal to its n node), which the quarter-size cross-coupled pairs cannot break, so it never oscillated. en low now shuts the two crossing stages and holds p0 high and n0 low, a static differential rest state, and the ring restarts from it with a known sign.

**Latched at enable under mismatch.** With 10 mV on every device, the ring's core included, the ring stayed in the common-mode latch (p0 and n0 near 0.17 V, p1 and n1 near 0.55 V at ss) in 5, 7 and 4 of the startup bench's 32 runs at tt, ss and ff on the oscillator of commit 28126a5 (the bench by hand, schematic). With en through the driver it latched on 3, 5 and 2 runs. enb came from a 16 and 8-fin inverter and fell 130 to 150 ps after en, so the crossing stages' nmos halves opened while their pmos halves were still shut and the n0 hold still pulled down, and p0 fell with n0 held low. With en tied high through the 1 ns supply ramp no hold acts, and 2 runs latched at each corner. A ten times wider enb inverter made every driven run start in a trial but could not help the ramp. en now passes a chain (rest, release, openb, open) that lets go of the n0 hold, then the p0 hold, then opens the crossing stages' pmos and then nmos halves, one stage apart. A crossing half then never opens against a hold, and pair 0's latch turns a one-sided pull into a differential start. A watchdog sends a latched ring back to rest. Dead-zone NOR and NAND gates, then on ck and ckb, charge a 10 fF node through 2-fin devices while both are low or both are high, 50 kOhm drains it, and past the upper threshold of a Schmitt trigger the chain's input goes low for about 0.4 ns. All 32 runs start at every corner. With the watchdog's output tied high, ff's ramp run at the 2.4 GHz point stays latched on seed 8, and with the watchdog it is rested during the ramp and runs from about 1 ns (the bench by hand on commit e850229, schematic).

**Watchdog tripped by a running ring.** The first watchdog read p0 and n0 through plain inverters. At ff on band 31 p0 and n0 cross near 0.43 V, above the inverters' threshold, so both read high at every crossing, and the running ring held the watchdog's node at 0.2 V against a trigger near 0.5 V. A NOR with 1-fin series pmos and a NAND with 1-fin series nmos now read two inputs at mid-rail as unequal, first on ck and ckb and, since the output stages were AC-coupled (divider bench, below), on p0 and n0 again. The running ring holds the node under 1 mV on band 0 at the top of the window and on band 31 at its bottom, at tt, ss and ff without mismatch, with the gates on either pair (the startup deck by hand, schematic).

**Operating point of an enabled ring.** Without the watchdog Newton found the common-mode latch as the operating point of an enabled ring. With it the only operating point is the balanced one, which Newton does not find, and under the loop's loads it failed even for the resting ring at ss. The oscillator bench took the names of the nodes it carries from one run to the next from an operating point, and now takes them from two time steps started without one (uic), read with display. Every other deck starts the ring from initial conditions.

**Rest state at its balance point.** A 1-fin hold left the DC solution at p0 = n0 = 0.37 V, drawing 5.6 mA. Holds of 240 fins on p0 and 120 fins on n0 now overpower the cross-coupled pair.

**ck duty at 52.3%.** The output buffer switched at about 0.34 V while p0 and n0 cross near 0.39 V. A small cross-coupled pair between the two buffer paths brought the duty to 50.1%.

**Range against overlap at ss.** With ideal fixed load capacitors the spread from ss to ff was about 2.8 times, and the step from band 0 to band 1 at ss left only 23 to 27% overlap. The fixed load is now a MOS load, which does not move with cscale, so the fast end does not slow with cscale at ss.

**Aborted oscillator runs.** Runs stopped with "timestep too small" at steps above about 5 ps whenever the divide-by-2 loaded the VCO. The cause is the charge tolerance described under "Time step stalls on ASAP7 decks". A ring never rests, so the tighter tolerance only shortens its steps (0.8 ps, 527 s for the sweep at tt), and the VCO decks keep ngspice's own tolerances under a 3 ps cap. That reads frequencies about 0.07% below a 1 ps run, the same basis as the first cut.

**VCO sweep cost.** Sixty-four runs, each kicked from rest and run for 14 periods at a 3 ps step, took 28 to 44 process-minutes a corner. Each band now starts from the state that the previous band in Gray order ended in, so only one bank bit changes a run, a plate that turns off takes the voltage of a plate still off on the same node, and each run measures two periods. The sweep costs 2.3 to 3.1 CPU-minutes a corner.

**Kicked ring still relaxing.** After four settling periods the ring was still 0.09% fast at ss on band 0. The kicked run at each end of the window now only gives the first state, and band 0 is measured from it like any other band.

**Half a period after a band change.** At ss the first fall of ck came 1.4 ps early after a band change, while the rises were on time. Chained runs measure from their first crossing of ck onward.

**Every deck ran twice.** In batch mode ngspice runs a deck's own analysis again after its control block ends when the deck also holds a .meas line, so the VCO decks were simulated twice. Their control blocks now end with quit.

## PFD, charge pump and bias

**Reset pulse of 110 ps.** The kit flip-flop takes about 70 ps from RESETN to QN. up and dn are now gated by a NOR on the internal reset, which holds until both flops have cleared.

**Reset pulse spread over corners.** Plain long-length delay stages gave 40, 49 and 66 ps at ff, tt and ss, a ratio that cannot fit 40 to 60 ps. Most of the delay now comes from one near-threshold stage biased at 0.3 VDD from a resistor divider, which speeds up when hot, giving 41, 53 and 48 ps.

**Pump current in nanoamperes.** The ibp port was never joined to the reference node. It is now.

**vmid 10 mV high.** The 16-fin foot switch of the ladder dropped 20 mV and raised I_cp by 3%. Equal 32-fin head and foot switches fixed it.

**Output conductance.** A plain diode reference cannot hold the current within 5% over a 0.3 V window, since its output conductance is about 0.32% per 10 mV at any length of 40 nm or more. The reference is a wide-swing cascode, the dn sinks are cascoded, and the up sources are set by a replica amplifier held at vctrl.

**Code-dependent current error.** With one shared reference cascode the error was +5% at code 0 and -0.5% at code 7, because the cascode ran at a different current density from the pump's. Each trim segment now has its own cascode.

**Cascode gate bias.** It was first too low (y at 20 to 50 mV) and then too high (0.16 V). It is now 4 fins into 1 fin at 80 nm, which puts y near 0.12 V.

**Weak dummy follower.** The unity-gain follower could not hold the dummy with 16-fin tails. The tails went to 48 fins.

**Aborted pump benches.** A 57 ns pump deck stopped with "timestep too small" at a source edge with both trap and Gear integration. The cause is the charge tolerance described under "Time step stalls on ASAP7 decks". The pump benches run four-cycle decks.

**Sixteen pumps in one DC deck.** The operating point stalled in gmin stepping, so each trim code has its own deck.

**Static offset at zero phase error.** At zero phase error the pump delivered about -0.155 fC a cycle, so the loop locked with fb about 6 ps late. A transient that probed the switch gates found the 2-fin pass gate about 3.5 ps ahead of the steering inverter, so up broke before it made at turn-off and dn at turn-on, and both pushed charge the same way. A 1-fin pass gate and a 3-fin steering inverter align them within 1 ps. With the re-centred 24-fin pump the charge at zero error is -0.024 fC (about +1.8 ps). The rest is switch charge at turn-on and turn-off, and the DC up and dn currents match within 0.05%.

**Reset pulse over the crossings.** The near-threshold starved stage gave 126 ps at ss and 0 C and 31.9 ps at ff, 105 C and 0.665 V, because its current falls steeply when cold. Plain long-length gates gave 43.6 to 74.4 ps, since kit gate delay moves about 1.7 times from ss hot at low supply to ff cold at high supply, and mixes of starved and plain stages could not fit 40 to 60 ps either. A pmos load capacitor on the delay node holds less charge above the reset gate's trip point at a slow corner, which brings the spread to 1.48. With a 3-fin reset NAND the pulse is 40.6 to 59.7 ps at every corner and crossing, with under 0.5 ps to spare at ss and ff.

**Pump trim at the bottom of its range.** The first cut's trim (16 to 45 uA) was centred on the plan's k_f of 0.4 per V, but the measured k_f at 2.4 GHz is 0.57 to 0.76 per V over the corners and crossings, so the code sat at 0. The output sources went from 44 to 24 fins, which gives 8.73 uA x 1.155^code, centred on 0.73 per V. Codes 3 to 5 now cover every corner and crossing with two codes to spare either side.

**Forced vctrl lagged its tap.** The sequencer started each k_f count 32 reference cycles after it moved the force, while vctrl follows the tap through the ladder's 2.74 kOhm, the 4-fin force switch and R into C1. A transient of bias, pump and filter with the force stepped from mid to the low tap and then to the high one, fitted by the plant's own equations of a tap behind a resistance (blocks.force_path_waves and fit_force_path), gave 4.83, 6.29 and 3.66 kOhm and a slow time constant of 0.81, 1.22 and 0.50 us at tt, ss and ff, within 0.08 to 0.11 mV rms (bias and pump of commit 1adacd2, schematic). A wait of four of them at ss, 1250 cycles after each force change, put the cold starts at tt on 6.4 and 9.6 at 32.9 and 30.7 us (model plant of the same runs, logic in Icarus). A ladder of a quarter the resistance, 250 uA and 0.13 mW more, gave 0.94 us at ss, with 8-fin force switches 0.77 us and with 16-fin ones 0.69 us, against a floor of R C1, 0.52 us, for any force into vctrl alone. The ladder and 8-fin switches went in, since each further halving of the switch doubles its off leakage onto vctrl. The force path is now 1.74, 2.33 and 1.27 kOhm with 0.52, 0.77 and 0.32 us at tt, ss and ff (commit 41a4e0d, schematic), the sequencer waits force_time, 800 cycles or 4.1 of the ss time constant, after every force change, and the tt cold starts lock in 20.8 to 30.7 us. A switch across R while forced would bring the wait under 2 us and was not built.

**Force waits held a quarter of the lock time.** The three waits of 800 cycles added 9.6 us to every cold start, and a channel whose first band failed the coverage test repeated two of them (design review, review of the repaired calibration, U2). The pump's own amplifier, tried first as a force buffer, could not hold vctrl within 0.2 mV of its tap, since its gain is about 45 and its tails, biased from ibp, follow the trim code. A two-stage follower from the selected tap (cp_follower) now drives the filter and is powered only while forcing. Its first cut drove vctrl directly and slewed on the filter's capacitors, so it now drives the integrating node through 250 Ohm, across which the 0.26 mA of a step from the low tap to the high one passes without slewing. Its output stage went from 38 to 64 fins, which ss needed for that current with the gate no lower than 0.3 V. The force path is now 261.7, 328.8 and 207.3 Ohm with a slow time constant of 27.1, 40.5 and 17.2 ns at tt, ss and ff (39.1 ns at ss and 0 C), fitted within 0.165, 0.276 and 0.125 mV rms, and vctrl settles within 0.12 mV of its tap at the three corners and about 0.3 mV at ss and 0 C (model bench's force path deck on commit 110a291, schematic). force_time is 100 cycles, 14.8, 9.9 and 23.3 of those time constants. Forcing draws 139, 108 and 213 uA. With 10 mV sigma on its devices the follower's offset is about 6.7 mV, the same at every tap, so it moves the coverage window but not the span over which k_f is read.

**Follower's kick at reset.** With the output stage's gate held at VDD while off, the 0.2 ns force pulse of the logic's reset in the loop bench moved the filter by 57 to 110 fC, and the settling run missed model_agreement with 21%. The gate is now held at the high tap while off, within 30 mV of where it works, and the switch's inner side is parked at vmid, so both ends of the open switch sit mid-rail as the old tie switches' did. The pulse now moves the filter by 10 to 37 fC (commit 110a291, schematic). While off, the follower's leakage moves the pump's static offset by at most 0.16 ps at ss and 0.054 ps at ff.

**Follower off without a DC path.** With nothing forced, the first cut left the follower's input floating, and the operating point stopped at ss and 0 C. The mid tap's 1-fin switch is now on whenever nothing is forced, and the hold and park devices give the output stage's nodes a path while off.

**Pump offsets moved by the follower.** The threshold draws follow the netlist's order, so the follower's devices ahead of the pump's sources changed every seeded draw of the pump. The force path now sits after the pump in the netlist, so that later changes to it leave the pump's draws alone.

**Pump operating point at ss and 0 C.** The DC and transient pump decks found no operating point there (NaN, then "timestep too small"). They skip the plain Newton attempt and allow 500 gmin-stepping iterations (noopiter itl1=500).

**Mismatch offset of the first cut.** With 10 mV sigma on every device the first cut's locked static offset was -48 to +58 ps over 8 seeds at each corner (sigma about 33 ps). On the worst seed the pump gave 54 of 56 ps: its four mirror devices sat in weak inversion, about 30% current for 10 mV each, times the 46 ps overlap. Several seeds exceeded the 50 ps in_window flag, so lock detect never asserted on them and the model's cold starts raised cal_fail.

**Matched pump.** The sources, reference, bias mirror, segment mirrors and amplifier tails run at 240 nm (about 15% current for 10 mV), and each source, its cascode and a half-size replica are split into one-fin instances so that their offsets average. Over seeds 1 to 8 the offset is -2.19 to +7.68 ps at tt, -1.31 to +9.15 ps at ss and -2.63 to +6.28 ps at ff, sigma 3.1 to 3.7 ps (pump.static_offsets on commit ac549e1, schematic). The code 7 trim deck at ss and 0 C converges only with a 1 Tohm shunt on every node. The pump grew from 170 to 272 transistors. With it every cold start of the model bench locks, in 11.6 to 16.9 us at tt, 12.3 to 18.2 us at ss and 11.6 to 18.7 us at ff (commit ac549e1, model). It was taken out once (commit 03eb342) for the lag charge below.

**Lag charge lost in the deck with the logic top.** In the locked run at ss of the deck that ran the logic top (clean-clone run of commit 7d0c6fd) the matched pump gave 0.43 fC over the five lag cycles against 2.51 fC expected, with up pulses of 97 ps against dn's 57 ps, while the lead window was within 13%. A deck of PFD, pump, bias and filter with the locked run's presets and edges did not show it (2.79 against 2.76 fC and -2.80 against -2.76 fC at ss), and nor did the accumulator-only locked run (2.59 against 2.45 fC and -3.14 against -3.21 fC at ss), both on commit 5c63239. The locked deck of commit 7d0c6fd, run again at ss with probes on the pump and the loop bench's ss presets of commit 5c63239 (band 0, vctrl 0.289 V, code 5), gave 0.43 fC again and showed the cause. The logic's outputs are 0 at the operating point, so the pump found its operating point at code 0, and the preset code 5 reached it at 0.2 ns. The dn sources follow ibp within 0.5 ns, but the up sources' gate gp is set by the replica amplifier, which slewed its 2 pF at 1.5 mV/ns. At the first comparison, at 8.3 ns, gp was still 51 mV high, and the lag cycles gave -0.04 to +0.29 fC against 0.50 fC each. By the lead window gp was within 20 mV and dn carried the charge. A deck of two pumps on a held vctrl, with the code stepped from 0 to 5 at ss, gave an up current 49% low at 1 ns and 40% low at 10 ns, within 1% only after 43 ns. The pump bench and the accumulator-only deck hold one code from the operating point, so they never showed it. The first cut has the same amplifier and capacitor, which may account for its 1.85 fC against 2.29 fC in the deck with the logic top (clean-clone run of commit 03eb342), but that run was not repeated with probes.

**Slow replica amplifier.** The replica amplifier's tails went from 4 to 16 fins and its capacitor from 2 pF to 0.5 pF. Alone, that rang for about 15 ns after a step to code 0 at tt and ff (8% undershoot, then ringing at about 2 ns a period that decayed by a quarter each half period), most likely because the loop's crossover had moved up towards the pole of the replica node. A 2 kohm resistor in series with the capacitor adds a zero that damps it. After a code step on two pumps with vctrl held at mid-window, the up current now meets the dn current within 1% in 2.3 and 3.8 ns at tt, 7.0 and 7.2 ns at ss and 1.0 and 2.3 ns at ff for steps 0 to 7 and 7 to 0 (pump.code_steps on commit ac549e1, schematic), without ringing. The locked run at ss of commit 7d0c6fd's deck with the logic top, from the same presets, gave 2.55 against 2.46 fC and -3.20 against -3.17 fC with correction_sign 1 on this pump (commit ac549e1), and 2.53 against 2.46 fC and -3.20 against -3.17 fC with the undamped amplifier (commit b55547d). The accumulator-only locked run gave 2.60 against 2.45 fC and -3.14 against -3.21 fC at ss and 2.57 against 2.53 fC and -2.82 against -2.88 fC at tt on commit ac549e1, and 3.61 against 3.41 fC and -3.83 against -3.76 fC at ff on commit b55547d, each with correction_sign 1 and count_error 0. The static offsets moved by 0.15 ps at most.

**Early flop trim.** The early flop takes ref through a trimmed delay and is clocked by fb through a copy of the same delay held at code 24, so both inputs and both delay outputs carry equal loads, and the load twin flop now sits on the two delay outputs. Each delay is a 1-fin inverter into a node x loaded by five binary groups of nmos varactors (1 to 16 fins at 51 nm) whose channels a set bit pulls to VSS through its own inverter, then a 1-fin inverter. The step moves little between corners (about 1 ps a code at tt, ss and ff), while the flop's own setup moves by 7 ps.

**Early flop's own setup.** With both delays at one code the kit flop reads 1 only when fb lags ref by more than about 8 ps at tt, 13 ps at ss and 6 ps at ff (the threshold at code 16 plus eight steps), so a trim on ref alone would have started there. A copy held at code 16 on fb put code 16 at +7.2 ps at tt, and at code 22 code 0 sat at -8.7 ps at ss, 2.7 ps inside the pump's -6 ps. At code 24 the threshold runs from -14.7 to +14.8 ps at tt, -10.6 to +19.7 ps at ss and -18.2 to +13.2 ps at ff (early_trim bench on commit eddb94b, schematic), which holds -6 to +9.2 ps with 4.0 ps to spare at the worst corner and end, ff at the top. The pump's mismatch offset of -48 to +58 ps would need a step of about 4 ps and is left to the pump. With 10 mV sigma on the PFD's own devices (the kit flops carry none) the threshold at code 16 moved to -1.30 to +4.14 ps over seeds 1 to 8 at tt, against +0.39 ps without mismatch (early_trim seeded search on commit eddb94b, schematic), which leaves about 0.3 ps of the 4.0 ps at ff's top end if the worst seed and the 240 nm pump's +9.2 ps meet there, and 3.2 ps against ff's own +6.3 ps. A step of about 1.2 ps (varactors near 58 nm) would add 6 ps of range, not yet run.

**Trim step fell at high codes.** The first threshold bench cleared early with a full comparison whose ref pulse ended 90 ps before the measured ref edge, so x, recharged by its 1-fin pmos, had not reached VDD when that edge came. The step fell from 1.24 ps at code 0 to 0.60 ps at code 31. A lone fb pulse now clears early, and x has 340 ps to recover, after which the steps were 1.17 to 1.31 ps on a 64 nm cut (scratch runs at tt and ss, schematic), and the length went to 51 nm for about 1 ps.

**Threshold bench cost.** A 32 ns deck of PFD, drivers and loads at a 1 ps largest step under the start-up file's tolerances took 8 minutes, 21 ms a time point. The bench runs KLU and a 2 ps largest step under ngspice's own tolerances, and bisects every code's threshold in the same deck, ten halvings of a 64 ps bracket after one deck that checks both ends. A 3 ps step read thresholds within 0.13 ps of the 1 ps run at codes 0, 16 and 31 at tt, but see the next entry. The bench still takes about 20 minutes a corner on two processes (tt 21, ss 22, ff 19), so it is not in CI.

**Short step near code 2.** The bench reads the step from code 1 to code 2 as 0.62 ps at tt, 0.83 ps at ss and 0.78 ps at ff, against 0.87 to 1.12 ps elsewhere. A 1 ps step under the start-up file's tolerances on codes 1 to 3 at tt read -13.73, -12.79 and -12.15 ps against the bench's -13.74, -13.13 and -12.16 ps, so the bench's 2 ps step reads a threshold within about 0.35 ps, not the 0.13 ps of the first comparison, and in the finer run the short step, 0.64 ps, lies between codes 2 and 3. Both runs keep every step positive. The fixed copy's delay also moves with the trimmed delay's code, 50.05, 50.18 and 51.34 ps at codes 0, 16 and 31 for a 20 ps lag at tt, since the early and twin flops' pin loads depend on which of their inputs has risen; the bisection measures the threshold with that load in place. The cause of the short step is not found yet.

**Load twin flop in every loop deck.** The twin flop that gives ref_late and fb_late equal loads costs 33 devices at every time point of both loop decks. Two varactor pairs in place of its pins, 4 and 4 fins for the clock pin and 6 and 6 for the data pin, held the early flag's threshold at codes 0, 16 and 31 within 0.3 ps of the twin flop's at tt, ss and ff, and took 41 devices out of every loop deck with the fb copy of the trim delay wired at code 24 (commit bb22055, schematic). They were taken out with the DTC's tied varactors (see the DTC's notes), since their channels are tied the same way.

## Logic in the loop deck

**No reset in co-simulation.** The accumulator's outputs stayed unknown in ngspice, because d_cosim starts every input at 0 with no falling edge, so the asynchronous reset never fired. The bench-only wrapper passes rst_n through an always_comb, which runs once at time zero and gives the reset its edge. The RTL is unchanged.

**Singular-matrix warning beside the logic outputs.** Capacitors alone on the bridge outputs gave a singular matrix at the operating point, which ngspice recovered from by gmin stepping. Each logic output now drives a transistor buffer, and the bench script treats only an unrecovered singular matrix as an error.

**Two Icarus images in one deck crash.** ngspice can run one Icarus design a process, so the settling run compiles the logic top and the behavioural MMD into one image (a bench-only wrapper) instead of two d_cosim instances.

**Bare stand-ins for the logic's input pins.** The logic reads ref, div, last, early and in_window through bridges, and a 4 and 3 fin inverter on each net stands in for the logic's first cell. Their outputs carried only a wire load, so each switched within a few picoseconds, among the fastest nodes of the deck. At ff the in_window stand-in's edge shared one 3 ps step with edges of ck, ckb and the MMD, Newton failed on that step and the locked run stalled (see the loop deck's notes). Each stand-in now drives 1 fF, the fan-out of the logic's first cell (about two kit cell inputs of 0.5 to 0.6 fF), and the logic outputs that no block reads yet (the early flop's trim and the status pins) carry 1 fF each as a receiving pin. The settling run with the logic top (commit bfe6659, schematic) then gave start errors of 71.1, 71.7 and 72.7 ps, 8.18, 5.83 and 8.63 ps over the last ten cycles and 4.50, 2.40 and 6.42% against the model at ff, tt and ss, in 2301, 1540 and 1380 CPU-s, against 39 to 45 core-minutes a corner for the accumulator-only deck in the clean-clone run of commit 0b4c03f.

## Multi-modulus divider

**Wrong periods when switching between 6 or 7 and 8 to 10.** With the third 2/3 cell free-running and only an OR at the second cell's modulus input, 7 to 9 gave periods of 11 then 5, and 10 to 6 gave 10 then 4, because the third cell was in an arbitrary phase at the switch. The third cell is now held in reset while the registered m3 is low, and the chain restarts from its state just before a div rise.

**Flop released into the wrong state.** A NOR reset in both latches of the chain's flops lets Q rise when reset is released with the clock high. The master latch now resets through a NAND with reset_n and the slave through a NOR with reset.

**Operating point at ff.** The bistable flops gave no operating point at ff. The MMD check ramps both supplies from zero over 200 ps.

## DTC

**Chain delay spread with ideal load capacitors.** With ideal capacitors loading the coarse chain the ss to ff delay ratio was 2.8, so at ss the chain outlasted the 1.8 ns div pulse. Dummy inverter gates now load the chain, which brings the ratio to about 1.6.

**PMOS fine switches on a rising node.** They conduct only above |Vtp|, so bit 5 gave 2.6 ps instead of about 20 ps. The fine switches are NMOS, matched to the rising edge they load.

**Code-dependent chain load.** With the mux wired straight to the taps, the selected path loaded the chain differently for each code, giving 5 ps coarse INL in a four-tap pattern. Each tap now drives its own buffer, and the coarse INL is 0.3 to 0.4 ps.

**Uneven fine weights.** On a fast bare edge the switch resistance made the bit weights 0.90 to 0.99 LSB, with 3.3 ps INL and a 2.3 ps step at 31 to 32. A fixed 192 fF load on the fine node and stronger switches cut the fine INL to 0.14 to 0.27 ps.

**Non-monotonic code at ff.** With 1-fin gate drivers the fine node coupled into the large switches' gates, and code 32 came out below code 31. Each switch gate now has a driver of an eighth of its fins.

**Wrong-state wave at start.** Starting from zero node voltages (uic) sent a wrong-state wave down the chain and left the fine node settling, giving 6 ps delay errors. The DTC bench holds the DTC's nets at their rest state with .ic, and the operating point then converges with the flip-flop loads.

**DTC bench cost.** Eighty static codes, each found by gmin stepping for 2 to 3 s, took 21 to 25 process-minutes a corner. One operating point at rest now lists every node, and each later deck starts from that list as .nodeset and converges in five Newton steps. CI measures codes 0, 63 and 1023 and the two hazard runs, and the 80-code sweep for INL and power is a make target (dtc-linearity).

**Singular matrix from tied MOS capacitors.** MOS capacitors with all terminals tied gave singular-matrix warnings, so dummy inverters serve as loads.

**Falling edge through the whole chain.** Each coarse stage's pull-down was gated by the previous tap, so the falling div edge ran through all sixteen taps like the rising one, and in the settling deck the two runs a reference cycle held 70% of the accepted time points (a 30 ns copy at tt, commit 8d93700, schematic). The pull-downs of stages 2 to 15 and of l0 now take a reset line from t0 through a 1 and a 4 fin inverter, and stage 1 takes t0 itself, so the falling edge returns the chain at once (within 72 to 138 ps from ff to ss with doubled wires). The line falls 25 to 45 ps ahead of tap 1, and a 2-fin reset device wins over the 1-fin pull-up that the previous tap holds on at reset. The same copy of the settling deck took 8691 time points against 10760 and 28560 Newton iterations against 35782, with the feedback edges within 2.6 ps at equal codes (commit 0ebded9, tt, schematic). The saving is a fifth, not the half that the falling runs' share suggested, since about 500 of their 2397 points moved to the 20 ps cap between events and to the reference's falling edge, and the returns keep about 97 points each.

**Long last step with the reset line.** With the reset line, taps 1 to 14 drive only the next stage's pull-up, but tap 15 still drove a whole 1-fin inverter, and the last coarse step came out 1.6 ps long (coarse INL 1.36 ps at tt). l0 now has a 1-fin pull-up on tap 15 and a reset device on the line, and the coarse INL is 0.21 ps (commit 0ebded9, make dtc-linearity, tt, schematic).

**An output cut by the return.** The return no longer trails the rising edge through the same taps, so an input that falls before a code's edge has left cuts that edge. div must stay high past the largest used code's output, which the rule that div stays high past last covers once last trails the largest code. The DTC bench prints return_ps, the input's fall to the output's, 261.4, 353.7 and 172.3 ps at tt, ss and ff (commit 0ebded9, schematic).

**Bare output at the settling deck's xtrtol 3.** Since the reset line returns the chain at once, the fine node falls alone for 100 to 250 ps after the return and the step grows to the settling deck's 20 ps cap, so fb fell into the phase detector's flop clock pin within one such step. With only device terminals on the net, Newton failed on that step and on every shorter retry, and 30 ns copies of the settling deck at xtrtol 3 stopped at fb's third fall at tt and ss (11.31 and 11.40 ns, commit 34cc2b7, schematic). The DTC's output now carries 1 fF for its route to the phase detector. {cwire} alone still stopped at tt on the same step, and in a short deck of the phase detector and DTC a load on o0 or a slower output inverter left stalls at tt and ff. With the route load the 30 ns copies ran through at tt, ss and ff with 17783, 15782 and 19141 Newton iterations at a 20 ps largest step and 19501, 17204 and 20939 at 10 ps, against 22257, 19423 and 24265 for the chain that returned through every stage at 20 ps, and fb rose within 0.55 ps of the same deck at xtrtol 1 (commit b070e04, schematic). In the DTC bench the fine step grew by 0.3 to 0.5% and return_ps by 1.9 to 5.7 ps, and range, coarse step, code window and last moved by under 0.1%, with doubled wire loads too. In the short deck code 0 came 2 to 7 ps later from ff to ss.

**last led the largest codes' output.** last was taken three inverters after tap 15, so a late code's edge left after it (code 1023 at ff near 914 ps against last at 730 ps) and the early flag settled 84 to 129 ps later still, which let the code register switch the fine loads under a live edge and LMS read the previous flag. last is now the later of tap 15's path and out, through a 1-fin NAND and four 1-fin inverters, each loaded by a 16-fin dummy gate, into the 4-fin driver. With 12-fin dummies out to last was 117.8 ps against fb to early of 100.6 ps at tt, and the ff margin was estimated near 11 ps, so the dummies went to 16 fins: the margin of last over the output plus fb to early at codes 0 and 1023 is then 45.0, 61.0 and 35.7 ps at tt, ss and ff and 53.7, 73.0 and 42.1 ps with doubled wire loads (dtc bench on commit 7af02fc, schematic). At ss with doubled wire loads the code-1023 deck first gave no last edge, since last came about 2.0 ns after the input, after the bench's 1.8 ns input pulse had fallen and the reset line had dropped l0. The decks that measure last hold the input high 2.6 ns.

**div's high time against last at code 1023.** Taken at code 1023 and div's four-clock high time at 2.4 GHz (1674 ps), the margin was -171 ps at ss and -330 ps with doubled wire loads. Neither is a state of the loop. The logic sends at most 1.25 I periods over code 0, and div is high four clocks at moduli 6 and 7, six at 8 and 9 and eight at 10, so the shortest high time of the frequency plan is modulus 7 at (8 + 1/64) x 250 MHz, about 2.0 ns, where the largest code sent leaves before tap 15's path. The row takes that case, 640 ps at ss (commit aa23e25, schematic).

**Tied varactors in place of dummy gates.** The dummy gates that load the coarse chain's stages and last's stages switch their bare outputs within about a picosecond, which holds the loop decks' time steps short while the chain runs. A varactor pair of 12 pmos and 82 nmos fins with its channels tied to the rails gave the 27-fin dummy's coarse step within 0.8% at tt, ss and ff, and a 40-fin pmos varactor in each of last's stages the delay of four 16-fin dummies within 2 ps, with the last margins at 42.9, 60.6 and 34.2 ps at tt, ss and ff. With these and the phase detector's twin flop as varactors (see the phase detector's notes), the tt settling run took 30428 time points and 1027 s of analysis with its held run on one otherwise idle core (commit a7a2cdf, schematic), against 32512 points and about 1200 s on commit d24a54d, and in run L the ss settling run read step_error_pct 4.16, since the coarse step at ss came to 25.00 fine steps, where the preset's 25 leaves almost no residue. In the same run the model bench stopped at tt in the DTC's noise deck, which holds the DTC's nets at each edge's crossing and finds an operating point there. ngspice reported the thermal node of each varactor in last's stages as singular, each operating point went into gmin stepping, and one failed on the reset line with t0 held at mid-rail ("timestep too small" on xdtc.reset). A copy of the deck run again got past that edge and failed on a later one. A 1 Tohm shunt on every node did not reach the thermal nodes. The dummy gates and the twin flop are back (commit 801842f). A load that keeps the varactor's step but carries some channel current, or a noise deck that starts each operating point from the transient's node voltages, was not tried.

**Varactors back, with a noise deck that starts at the crossing.** Each operating point of the DTC noise deck started from zero, and some nets hold their level only on their own charge at a crossing (l0 and the last NAND's stack sit between two off devices), so three crossings (stage8, t8 and u15) failed plain Newton even with the dummy gates and went into gmin stepping, which then met the varactors' internal nodes as singular. Each crossing now has a deck of its own in which every free net of the DTC takes its transient voltage at that crossing as a .nodeset (commit d03ec2c). On the dummy gates it gave the same DTC jitter and flicker to a few parts per million at tt, ss and ff. The varactor loads of commit a7a2cdf are back in the DTC and the phase detector (commits 2e7a89e and 283d4c1), and the deck converged on every crossing at tt, ss, ff and the crossing corners ss_cold, ff_hot_low_supply and ss_passives_low. The coarse step is 58.42, 78.11 and 47.52 ps at tt, ss and ff, which rounds to 32, 25 and 43 fine steps as before, and the last margins are 42.9, 60.6 and 34.2 ps, and 51.6, 72.7 and 40.5 ps with doubled wire loads (dtc bench on commit 283d4c1, schematic). By hand at ss on three cores the loop bench's settling run took 26844 points and 1001 s of analysis against 28743 and 1244 s, and its locked run 19237 points and 1015 s against 1182 s, with step_error_pct 4.16 against 6.68 and every loop row met (commit 283d4c1 against f116e50, schematic).

**The phase detector's varactors moved the pump's seeded draws.** The offset deck places the phase detector ahead of the bias and pump, and with the load twin as varactors the phase detector draws 10 mismatch values ahead of them instead of 19, so every seeded pump offset moved, as with the follower and the trim delay before. Over seeds 1 to 3 the offsets became -0.32 to 3.79 ps at tt, -1.92 to 3.92 at ss and -0.08 to 3.12 at ff, against -4.87 to 1.66, -5.15 to 0.75 and -5.20 to 1.08, and the worst lock time at ss rose from 29.84 to 38.29 us against the 40 us limit (model bench on commit 283d4c1). No arrangement of the loads that keeps the draw count was found.

**LMS on the near-integer channel at ff hangs on the coarse step.** With the DTC's varactors alone (commit 2e7a89e) the ff cold start on 8 + 2^-16 ended with cal_fail 1 after the LMS time-out, although its coarse step had moved only from 47.486 to 47.520 ps. A sweep of the plant's coarse step on that channel at ff failed calibration at 46.9, 47.1, 47.3 and 47.55 ps, and at 47.40 ps with one of the two offsets, and locked at 47.45 and 47.50 ps and from 47.7 to 48.5 ps; the plant of commit 801842f also fails at 47.3 ps. Where it locks the LMS has learned a coarse step of 33 to 34 fine steps against a true 42.7. The cause is not found, and a change of the DTC as small as this one can take the lock away. Not fixed yet.

## Loop deck

**Time step stalls on ASAP7 decks.** Every deck with ASAP7 devices stopped with "timestep too small" once the largest step was 5 to 10 ps or more, whatever the Newton settings (iteration limit, gmin, shunt resistance, Gear integration). ngspice's default charge tolerance (chgtol, 1e-14 C) is 100 to 1000 times the charge on an ASAP7 node, so the truncation error never limited the step. The step grew to the deck's largest, a step across an edge failed Newton, and the retries failed at every shorter step down to 1e-23 s. The start-up file now sets chgtol=1e-16 and trtol=1, which keeps the error check active on femtofarad nodes. A kit inverter chain then runs at a 50 ps largest step within 0.005 ps of its 1 ps answer, and the DTC deck at 10 ps within 0.06 ps. A pytest case keeps a deck with the old defaults stalling, so that the cause stays on record.

**Settling run stalled at ff.** With ngspice's own tolerances, which the loop decks had restored for speed, the settling run's 3 ps attempt stopped with "timestep too small" at 57 ns at ff and was retried at 2 ps. The settling deck now keeps the start-up file's chgtol=1e-16 under a 20 ps largest step, which costs about the same, since its step is held near 2.5 ps by the DTC's chain. The all-transistor deck keeps ngspice's own tolerances under a 3 ps step, because the tighter tolerance costs it three times the CPU.

**Settling deck steps near 2.5 ps.** With long steps allowed, the settling deck still stepped at about 2.5 ps for three quarters of its points. No parasitic oscillation causes it. Each div edge, rising and falling, ran the DTC's fifteen-stage coarse chain to its last tap, which kept one stage switching for about 0.9 ns at tt, twice a reference cycle. Since commit 0ebded9 only the rising edge runs the chain, and the falling edge returns it through the reset line. The pump, bias and filter nodes move by under 31 mV in between, where the step reaches 20 ps. In a deck with XSPICE devices ngspice also resets trtol to 1 unless xtrtol is set, so a deck's own trtol has no effect there.

**A bare phase step settles too slowly for CI.** From a 120 ps phase step alone, the linear loop leaves the phase error above 10 ps for about 600 ns, through its two slow modes near the filter's zero, and the transistor PFD, CP and DTC cost 20 to 45 ms a time step. The settling run now also presets vctrl and the filter's integrating node so that the start has no component in the two slow modes, which leaves the fast mode (about 7 MHz) to settle the error in tens of nanoseconds.

**Unloaded logic clock.** The DTC's last output drove only the XSPICE bridge in the first loop deck, so the node had almost no capacitance, overshot to 0.73 V and stalled the time step at every edge. The loop decks now load last, early and in_window with a stand-in for a logic input each, and the bias block's current outputs with their users' diodes, after which the 3 ps step runs through.

**Start error short of the target.** The first settling runs began at 72 ps instead of 120 ps. The preset filter voltages moved the oscillator's frequency from time zero, and the filter relaxed through R while the phase detector was still held in reset, so the feedback edge drifted before the first comparison. The bench now finds the filter voltages by evolving the wanted state back over the held time, and places the reference from a pre-run made with those same voltages.

**Locked lag of 13 ps instead of 40 ps.** The reference was placed from the source's time, but the PFD compares at its own ref pin, about 27 ps later behind the pad and two inverters. The pre-runs now measure that path delay and the reference is placed against it.

**No retry after a stalled step.** The bench script read ngspice's non-zero exit code before the log, so a "timestep too small" abort was reported as a bare exit code and the shorter-step retry never ran. The log is now read first, so the abort is named and retried.

**Locked run out of lock at the start.** vctrl came from the oscillator bench's table with 1 fF loads, so the loaded ring ran fast or slow (4.6 ps a cycle at ss, -1.57 ps at tt). A run of the transistor deck itself with the phase detector held in reset now measures the drift, and a Newton step on the local k_f cuts it to 0.06 ps a cycle at tt and 0.04 ps at ss. The loaded ring's period still moves by 0.1 ps at 2 ns, so the drift is read from 4 ns on.

**Settling run showed only the fast mode.** The preset integrating node hid the loop's slow modes. The run is now a plain 70 ps reference step from the locked filter for 50 cycles, compared cycle by cycle with the model's step response from the same state.

**k_f bent by a kink in the tuning curve.** Band 4 at tt has a slope of 0.59 GHz/V below 0.275 V and 1.65 GHz/V above, so a slope taken across the five-point table gave 0.643 per V. Two oscillator runs 5 mV either side of vctrl give the local 0.763 per V.

**Held run never ended.** With autostop, ngspice wrote its waves and then kept running beside the d_cosim Icarus image. Held runs go to a fixed stop time.

**Start-up tolerances slowed the loop decks threefold.** With chgtol=1e-16 and trtol=1 the all-transistor deck took steps under 1 ps (83 CPU-s for each simulated ns) and the settling deck gained nothing. The all-transistor deck states ngspice's own tolerances under a 3 ps cap, which a deck's .options line overrides.

**Logic image not found in a folder with capitals.** In a clone whose path held capital letters the d_cosim tests read every logic output as 0. ngspice lowers the case of the netlist, so the absolute path of the Icarus image no longer named the file, and ngspice only warned. The decks now name the image relative to their run folder, and the bench script fails on "Unable to open input file" and on a co-simulator with mismatched port counts.

**Band bits settled slowly from the logic.** With the logic top in the deck (commit 672fb86), the band bits drive the VCO's bank switch gates (up to 3040 fins) directly. Through a 4 and 3 fin buffer band2 reached 0.36 V at 1 ns and 0.69 V at 4 ns at tt, where the drift window opens. Each band bit now leaves the logic through a 32 and 24 fin second stage.

**Pump forced to mid-window in reset.** In the same deck the logic's force_mode resets to 2, so for about 0.1 ns after the operating point the pump ties vctrl to vmid, which moved vctrl by 0.2 mV at tt. The logic's own reset releases at 50 ps, ahead of the dividers' 0.3 ns, so that the presets are out before the divider's first period.

**Loop bench over the CI budget.** The settling deck costs about 50 CPU-s a reference cycle at tt. Its points fall where the DTC's coarse chain and tap buffers switch, on both div edges, and where the PFD's flops clock, about 950 steps a cycle at 2 to 3 ps, with 4.7 Newton iterations an accepted step and 7.8 ms an iteration (79% of it in device evaluation). Three attempts were made on a 30 ns copy of the settling deck at tt, each against the same deck at today's setting. The first loosened the truncation check. With trtol 2 or 3 (through xtrtol) each step took 7 to 8 Newton iterations against 3.3, and the run stopped with "timestep too small" at 19.8 and 15.3 ns. chgtol of 4e-16 C or more stopped it at 0.7 to 0.9 ns, Gear integration took 35% more iterations, and abstol 1e-11 with vntol 1e-5 saved 4%. The second loosened reltol. At 3e-3 it took 36% fewer iterations and moved fb by 0.57 ps, but stopped at ff at 8.7 ns. At 2e-3 it took 24% fewer and moved fb by 0.36 ps at tt, passed at ff with 22% fewer, and stopped at ss at 1.0 ns. The third took the kit flop's schematic view from the kit's CDL in place of its extracted view, which took 3% more iterations and still stopped under xtrtol 3. Every stop came on a rising fb edge into the PFD's flops or in the first nanosecond, so the step is held by Newton's convergence on ASAP7 devices rather than by the truncation check. The settling deck keeps the start-up file's tolerances. On the all-transistor deck xtrtol=2 took 16% fewer iterations with no rejected step at tt and ran through 15 ns at ss and ff, and a 5 ps cap took 27% more iterations.

**Settling deck's rejected steps.** A 28 ns copy of the settling deck at tt (commit 40f3f1b, accumulator alone) took 10320 time points, of which 2993 (29%) were rejected, and 34341 Newton iterations, 4.7 an accepted point. Raising the iteration limit a point (itl4) from 10 to 40 left every count the same to the point, so no point was cut for want of Newton iterations and the rejections come from the truncation check. Trapezoidal damping (xmu 0.35 against 0.5) changed the counts by under 1%. The accepted steps split into 725 of 10 to 20 ps, which cover 14 ns of the 28 ns, and about 6500 of 1 to 5 ps while the DTC's chain runs, so the chain's two runs a cycle hold 85% of the points. The kit's BSIM-CMG source compiled here with OpenVAF for a generic x86-64 processor ran a 16-stage chain of kit devices 7% faster than the kit's compiled model with the same iterations, and is not used.

**Settling deck at trtol 2 with loaded pin stand-ins.** The settling deck's attempts at trtol 2 (through xtrtol) had stalled at 19.8 ns at tt with the bare stand-ins. With each stand-in driving 1 fF, a 30 ns copy of the settling deck at trtol 7 and xtrtol 2 under the start-up file's chgtol ran through at tt, ss and ff (commit 64e7d54, schematic), with 27133 against 34444 Newton iterations at tt, 23123 against 29572 at ss and 29548 against 37259 at ff, and feedback edges within 0.33, 0.30 and 0.10 ps of the same deck at trtol 1. A copy at ngspice's own chgtol stopped at 35 ps. Decks of the full 205 ns length at trtol 2, started 2 ns in without the held run, then ran through at tt, ss and ff (commit e9940f4, schematic). The bench keeps trtol 1 until a whole CI run has been made with trtol 2.

**No CPU time from a failing CI run.** When signoff fails, time writes a status line before the CPU figures, so .ci/run read words where numbers were due and printed an empty CPU time. It now reads the file's last line, and the failing run of commit 03eb342 printed 321.9 core-minutes.

**CI stopped on a two-core machine.** A clean clone of commit f1f57b6 under `taskset -c 0,1` ran for 180 minutes and ended SIGNOFF FAIL with no loop figure. The loop bench's own 3600 s time-out stopped the tt, ss and ff settling runs unfinished, and every other ngspice run carried an 1800 s one. signoff runs as many benches as there are cores, and each loop bench ran its settling and locked decks side by side, so up to four ngspice runs shared two cores and each cost about 1.5 times its CPU (308.7 core-minutes against 200.0 on eight cores). The time-outs are gone, so a run is bounded only by its stop time and steps. Every simulation and every cocotb run of the logic now holds one slot of a pool of lock files, one file for each core the process may run on (benches/cores.py), so the benches of one signoff run never run more simulations at once than there are cores, however many each starts. A bench still starts all its independent runs at once and the pool hands out the cores as they come free, so the last bench of a run uses both cores of a two-core machine.

**xtrtol had no effect in the settling deck.** The first attempt at trtol 2 in the bench (commit b1c6750) gave the same 33475 Newton iterations and 10142 time points as trtol 1 on a 30 ns copy at tt. ngspice applies xtrtol only over a trtol above 1, and the start-up file sets trtol=1, so the deck ran at 1 throughout (the earlier 30 ns copies had stated trtol 7 in their options). The settling deck now states trtol=7 and its first attempt sets xtrtol. On 30 ns copies at 20 ps largest step (presets of commit 9909dbc, schematic) xtrtol 2, 3 and 4 took 26418, 22599 and 19922 Newton iterations against 33475 at tt and moved fb by 0.26, 0.58 and 0.85 ps at most. At 3, ss took 19523 against 28654 and ff 24764 against 36031, with fb within 0.83 and 0.31 ps. At 4, fb moved by up to 2.09 ps at ss. xtrtol 6 stalled at 6.5 ns, xtrtol 3 with chgtol 2e-16 at 8.3 ns, and xtrtol 4 with a 50 ps or xtrtol 3 with a 40 ps largest step at 26.2 and 6.8 ns, all at tt. The bench takes xtrtol 3 first and trtol 1 on its later attempts.

**Settling deck's time points by source.** In the settling run at tt of commit f1f57b6 (2000 CPU-s, 49063 points) a reference cycle took about 953 points. About 550 fell in the 1.3 ns around the reference edge, where div's rising edge runs the DTC's chain and the PFD and pump switch, about 290 in the falling edge's run through the chain, 59 at the reference's falling edge and 55 at the 20 ps cap between events. The falling edge's run is the DTC's, and the DTC notes give its change.

**All-transistor deck held by its step cap.** The locked deck takes every step at its 3 ps cap (5081 points over 15 ns at tt, 3.9 Newton iterations a point, 84% of the time in device evaluation for 1540 devices). On a 15 ns copy at tt a 4 ps cap took 19786 iterations against 19657, with 857 rejected steps, reltol 2e-3 took 19090 and vntol 1e-5 with abstol 1e-10 took 19326, while chgtol of 1e-15 or 3e-15 C under a 6 ps cap ran at under half the speed. The deck keeps its settings.

**Logic outputs through two inverters.** Each logic output reached its pin through two inverters and a bare middle node, 116 devices of the settling deck's 921 and 128 of the all-transistor deck's 1540, so one seventh of every device evaluation went to stand-ins. The bridges now drive the complement into one inverter of the output cell, the band bits into their 32 and 24 fin stage directly, and the settling deck leaves the band bits and status pins digital, since its oscillator is behavioural and nothing there reads them. The settling deck lost 70 devices and the all-transistor deck 62, and a 30 ns copy of the settling deck took 22257, 19423 and 24265 Newton iterations at tt, ss and ff against 22599, 19523 and 24764 with the two inverters (xtrtol 3, schematic).

**Loop bench's model off the netlist's filter.** The loop bench's model took R, C1 and C2 as design values scaled by rscale and cscale, while the model bench fitted them from an AC run of loop_filter, so under the planted C2 fault the transistors carried 45 pF and the loop bench's model 4.5 pF (review T4). The loop bench now takes them from the same AC fit, and its presets come from the block measurements the model bench uses: the interpolation search in period, a two-point table from mid-window to the window's end on the target's side, and the close pair 5 mV either side of vctrl. At tt that gave band 4, vctrl 0.34561 V and code 3 as before, and a local k_f of 0.7779 per V against 0.7632 from the five-point table, since the parabola now takes its third point at 0.2 V, across the band's kink at 0.275 V, where the five-point table took 0.275 V. The runs behind the presets took 118 s at tt against 171 s, summed over their folders.

**The planted C2 fault ran the model bench at three corners.** A fault reruns its row's bench at every corner of the row, so the planted C2 fault cost the model bench three more times in every CI run, although it moves the phase margin at every corner (27.0 to 30.0 degrees in run E). Its row is now a project row, phase_margin_typical, that holds the model bench's phase margin at tt alone.

**Locked run stalled at ff with the logic top.** With pll_logic in the all-transistor deck, the ff locked run stopped with "timestep too small" at every attempt: 3, 2 and 1 ps with xtrtol=2 in the clean-clone run of commit 7d0c6fd (the last at 14.2 ns, on the VCO's enable node), and 3 ps with xtrtol=2, then 3 and 2 ps at trtol 1 in the run of commit 03eb342 (the 2 ps attempt at 11.2 ns). There the 1 ps attempt ran through, but its held run had gone through on the first attempt, so the ring ran 2.1 ps a cycle off the held run's and correction_sign was forced to 0. On commit d277a0b at ff the held run alone ran through 16 ns at 3 ps with xtrtol=2, and the shortest deck that stalled was the locked run itself, at 8.365 ns, 150 ps after the first comparison, with "cause unrecorded". The 3 ps step from there crossed edges of ck and ckb, of the MMD's mod_in2 and of the stand-in for the logic's in_window pin, a bare 4 and 3 fin inverter whose output had fallen 0.40 V in the step before. Newton failed on that step and on every retry down to 3e-23 s, with 100 iterations allowed, with Sparse in place of KLU and with in_window's bridge removed. A breakpoint 0.63 or 1.23 ps after the same time point let the run go through, so the retries fail because they start from the failed solve, not because the point cannot be passed. With 1 fF on that stand-in's output alone the deck took the same time points to within 0.1 fs and the same 3 ps step converged. Each stand-in now carries the logic's fan-out (see the logic in the loop deck). The first release's deck had the same bare stand-ins on early, in_window and last, and its time points missed such a step, while the logic top's bridges add event times that move the points. The enable and band nodes were not the cause: en comes from a source in both decks, and near the stall the VCO's enb moved by 5 mV and the band bits by under 0.6 mV. Gear integration, trtol 1, a 2 ps cap, a 2 ps bridge delay and chgtol of 1e-15 or 1e-16 C each passed that point too, but only by moving the time points, the tolerances at 2.5 and 3.5 times the CPU. A held run and its locked run now share every attempt, so that a stall in either retries both. With the loads (commit bfe6659, schematic) the locked run went through on its first attempt, a 3 ps step with xtrtol=2, at ff, tt and ss, with count_error 0, divider_miscounts 0 and correction_sign 1 at each, a drift of 0.062, -0.065 and -0.044 ps a cycle, 12.44, 8.24 and 5.14 mW, and 1398, 1209 and 1183 CPU-s for the held and locked runs together. At ss the lag window's charge was 1.86 fC against 2.29 fC expected, inside the 25% tolerance, as in the logic top's run of commit 03eb342 (1.85 against 2.29) where the accumulator-only deck gave 2.38 against 2.26. The cause was the pump's replica amplifier, which took tens of nanoseconds to follow the trim code that the logic sets after the operating point (see the pump's notes). With the damped amplifier, the logic top and the early trim together (commit 8ecefea, ss, schematic) the lag window gave 2.56 fC against 2.48 fC and the lead window -3.15 against -3.18 fC, with count_error 0 and correction_sign 1. The 3 ps attempt at trtol 1, which had stalled at ff in the run of commit 03eb342, also ran through at ff with the loads, with count_error 0, correction_sign 1 and a drift of 0.093 ps a cycle after a held run that drifted -2.16 ps a cycle (1773 CPU-s).

**Settling run stalled at xtrtol 3 over 50 cycles.** In the clean-clone run of commit 3007c8b under `taskset -c 0,1` (run F) the settling run's first attempt at xtrtol 3 stopped with "timestep too small" at 79.2 ns at tt after 507 CPU-s and at 32.3 ns at ff after 154 CPU-s, and each was run again with its held run at xtrtol 1 (1348 and 1591 CPU-s). ss ran through in 927 CPU-s. Copies of the retried decks at xtrtol 3 stalled at 12.32 ns at ff, on the in_window flop's internal clock net in 2 to 3 ps steps, and at 139.2 ns at tt, where fb fell from the DTC's fine stage within a 20 ps step. In both Newton failed at every shorter step down to 2.5e-23 s, and at ff the stall came at the same time with itl4 at 40 and 100. The 30 ns copies that had run through at xtrtol 3 were too short to meet it. Copies at xtrtol 2 ran all 50 cycles at tt, ss and ff in 1182, 1007 and 1291 CPU-s, against 1348, 1286 and 1591 at xtrtol 1 (schematic), so the first attempt now takes xtrtol 2.

**Two-core run over its 90 minutes.** Run F passed, ending SIGNOFF OPEN with every failing item on the pending list and both planted faults caught, but took 6302 s of wall time, with 181.4 core-minutes in its 6192 s signoff run. The two stalled attempts and their held runs cost about 13 core-minutes, and their retries at xtrtol 1 about 8 more than copies at xtrtol 2 took. While ff's settling run ran again alone, for about 20 minutes, and while the planted model fault reran the model bench after the logic fault had ended, one of the two cores stood idle. Besides the settling run's xtrtol, the model bench now runs its block measurements side by side (see the model's notes).

**Two-core run within 90 minutes.** With the settling run's first attempt at xtrtol 2 and the model bench's runs side by side, a clean clone of commit 8cc6e06 under `taskset -c 0,1` with an empty HOME (run G) passed in 5349 s, 51 s inside the 90 minutes, with 171.6 core-minutes in its 5251 s signoff run. Every settling run went through on its first attempt, in 30555, 27053 and 33527 points at tt, ss and ff (1414, 1145 and 1264 CPU-s). The same decks cost about a fifth more CPU a point than in run F and its copies (the tt locked run 1100 s against 895 s for the same 16486 points, and the tt settling run 1414 s against 1182 s for a copy of 30581 points), with nothing else running on the machine during run G. The margin is therefore smaller than the machine's own spread, and the divider, monitor and flow will need the loop bench cheaper still. On eight cores the same commit (run H) passed in 1944 s with 169.4 core-minutes in its 1854 s signoff run, and printed every figure as run G did.

**Signoff run over 140 core-minutes on eight cores.** The budget for the signoff run on eight cores is 140 core-minutes. Run E (commit c8bc11e) took 200.0. The first attempt, before the two-core work, loosened the settling deck's tolerances on 30 ns copies (see the loop bench over the CI budget). The second removed the benches' time-outs, bounded the simultaneous simulations by the cores given, returned the DTC's chain through a reset line, cut each logic output's stand-in to one inverter and set the settling run's first attempt to xtrtol 3, and its two-core run F took 181.4 core-minutes, about 21 of them in stalled attempts and slower retries. The third set that attempt to xtrtol 2 and ran the model bench's runs side by side, and run H took 169.4 (run G 171.6 on two cores). The loop bench's four transient runs a corner hold about 130 of them: each corner's settling run with its held run took 1200 to 1465 CPU-s and its locked run with its held run 1242 to 1289 in run G. Its presets repeat the model bench's band search, pump currents and DTC codes at each corner. The model bench took 6.2 CPU-minutes at tt, and runs once more for the planted model fault.

**Step error at ss twice that of run E.** In run F the settling run at ss read step_error_pct 9.99 against 4.10 in run E, with k_f at 0.6668 per V from the re-placed close pair. The transistor errors, read from the run's waveform, repeat a five-cycle pattern of up to 7 ps below the model, as channel 9.6's accumulator does, while the model's step response carries no fractional residue. At ss the DTC's fine step is 3.12 ps and its coarse step 24.81 fine steps, which the preset rounds to 25, so the residue before LMS converges is up to a few picoseconds. tt read 3.48 (run E 3.17). The row's limit is 20. The pattern's cause is read from the waveform only and was not simulated apart.

**Undershoot deeper than the model's at ss.** The settling run of CI ends at cycle 50, just past the first zero crossing. Over 120 cycles (make long-settle on commit aa23e25, whose circuits and loop bench are those of commit df74241, schematic) the transistors undershoot to -12.4 ps at cycle 85 at tt against the model's -10.3 ps, and to -12.1 ps at cycle 83 at ss against -6.0 ps, while the step error over the whole run stays that of the first 50 cycles, 3.86% and 12.70%. The run took 3535 and 3296 s of analysis. The ss difference is not explained yet. The five-cycle pattern of the DTC residue at ss rides on it, and the model carries neither the pump's nonlinearity around the undershoot nor the DTC's code-dependent delay error.

**CI's CPU after the force waits and the DTC's last.** Run J (commit df74241, eight cores, while two 120-cycle settling runs held two of the cores) took 191.3 core-minutes against run H's 169.4. The dtc bench grew from about 1 to 2 to 3 CPU-minutes a corner with its last decks, the fb-to-early deck (about 18 s each) and the MMD's high time, the logic bench from 1.8 to 2.4 minutes with the force waits in every case, and the model bench by about half a minute a corner. The loop bench's settling and locked runs took 8584 s of analysis against 7999 s in run G, 355 s of it in the ff settling run. Run alone on one otherwise idle core, that run with its held run took 1712 s against run G's 1317 s, so the growth is the deck's own and not the shared cores. The same run with the bias and pump of commit 1adacd2 (the old ladder and force switches) took 1695 s, so the force path's change costs it almost nothing and the DTC's new last stages hold the 30%, which a cheaper last path would win back.

**A bench starved of cores on two cores.** A clean clone of commit d24a54d under `taskset -c 0,1` ended SIGNOFF FAIL after 2583 s (design review, review of the repaired calibration, U1). The pool of lock files let a bench hold every core of the process: the ss loop bench's settling and locked runs held both cores while the ff loop bench waited in its presets, and the logic bench, started as the ss bench ended, waited behind the ff bench for all of its 10 signoff minutes without running a case. Whether a bench starved depended on the order in which the benches met. Each bench now takes its own share of the given cores from its start and waits only for its own runs (benches/cores.py): under signoff, which runs as many benches as the larger of two and the core count, a bench runs one simulation at a time, and by hand it has every given core. The pool is gone.

**Two-core run still over 90 minutes.** With each bench on its own core, run L (commit a7a2cdf, `taskset -c 0,1`) took 6646 s. signoff ran the three loop benches in row order, tt and ss side by side from about 15 minutes in, and ff when tt ended. Each took 41 to 43 minutes, since two simulations side by side took 17 to 25% longer each than one alone, and the ff bench ran alone for its last 31 minutes while the other core stood idle, with the planted faults after it. Each bench's share is fixed at its start, so the idle core could not take the ff bench's locked run. The loop bench's settling and locked runs hold about 117 of the 182 core-minutes.

**Pump offset read from a fast feedback edge.** The loop bench and the model took the pump's static offset with fb from a 2-fin driver, 4.4 ps from 20 to 80% at tt and 6.0 ps at ss, while in the loop fb is the DTC's output, 10.2 and 17.0 ps (design review, review of the repaired calibration, U3). The offset deck now takes fb through the whole DTC at code 16, driven and loaded as in the loop (blocks.dtc_feedback), in the loop bench's presets and in the model bench's seeded offsets, and the offset moved from 1.84 to 0.40 ps at tt and from 3.52 to 0.39 ps at ss. The settling run's step error against the model then read 1.78% at tt and 11.16% at ss against run J's 3.76 and 12.70 (loop bench on commit 01ee126, schematic). The deck costs 37.8 s at tt against 15 s, and the early_trim bench and the noise model's reset overlap still drive fb from the fast driver.

**Undershoot at ss after the offset.** Over 120 cycles at ss (make long-settle on commit 01ee126, schematic) the step error is 11.16%, the transistors undershoot to -11.84 ps at cycle 78 against the model's -9.21 ps at cycle 83, and from cycle 35 on the transistors sit 0.00 ps from the model on average, where run J's circuits sat 4.9 ps below. The run took 2961.7 s of analysis. Most of what remains comes from the DTC's residue before LMS has learned the coarse step: the preset gain of 133 and coarse step of 25 leave the codes up to 4.63 ps off, and the event model with those delays reads 5.98%. A further 3 to 4 ps below the model over cycles 10 to 30 is not explained. There the pump's gain in the loop reads 14.1 to 14.6 uA against 13.85 uA at DC, and the reference reaches the phase detector with a slower edge in the loop (5.16 against 7.15 ps), which the offset deck does not include. In run M (commit 801842f, with the follower force path) the ss settling run read 6.68%, following the model within the DTC residue's five-cycle pattern from the first cycle, largest difference -4.68 ps at cycle 3, and the 3 to 4 ps over cycles 10 to 30 did not appear. The follower force path and the settling run's new end came in between and were not run apart.

**Loop decks ran past the edges they compare.** The held runs stopped at fixed times after the feedback edge they give, the settling run ran to a fixed stop past its fiftieth reference edge and the locked run past its last. Each held run now ends at the rise of that feedback edge, the settling run half a nanosecond past the fiftieth reference edge and the locked run 0.2 ns past its last, since no later edge is compared. Every loop run lists ngspice's counts, and the bench prints the settling and locked runs' time points and Newton iterations.

**Two-core time set by two loop benches in a row.** signoff starts the benches in the order of the locked rows (oscillator, divider, DTC, model, loop, logic), as many at once as the larger of two and the core count, each on one core, and the planted faults once every bench has ended. On two cores one core therefore runs two of the three loop benches back to back, and the run lasts about as long as the oscillator and DTC benches, one model bench, two loop benches and the planted C2 fault's model bench at tt in turn. In run L these took 5.4, 10.9, 42.4, 41.2 and about 9.5 minutes of its 109, and the other core stood idle for the ff loop bench's last 31 minutes. Ending within 90 minutes needs the two loop benches and two model benches under about 80 minutes together, against about 104 in run L. About 70% of a loop deck's CPU goes to evaluating BSIM-CMG devices (perf on the tt locked deck), 886 of them in the settling deck and 1513 in the all-transistor deck, and the steps are set by the edges: the all-transistor deck takes 98% of its steps at its 3 ps cap, and the settling deck about 630 points a reference cycle, a third while div's edge runs the DTC's chain, two fifths in the nanosecond after the reference edge (phase detector, pump, last and the code bits), a fifth at the chain's return and a fourteenth at the 20 ps cap between events (run N, tt). The model bench took 511 s at tt on one core (commit f116e50, by hand), of which its 38 oscillator runs take 123 s, the three seeded offsets 90 s, the ISF deck 68 s, the six cold starts in Icarus 46 s, the DTC noise decks 42 s, the MMD delay 22 s and the DTC's codes and edges 24 s. Source stepping for the pump sweeps and the noise decks' rest listings, one DTC rest listing in place of two, a 1 ns largest step for the force path, one build of the logic for the six cold starts and an earlier end to the fb-to-early run cut it by 3 to 7% at each corner with every printed figure within 1e-4, and are not in this release, which has not been run through CI with them. Placing each channel's k_f pair once from the runs at the bias taps saved five oscillator runs but moved k_f by up to 0.57% and lock_time by up to 1.15 us, and was dropped.

**Two-core run within 90 minutes again.** A clean clone of commit 15b8995 under `taskset -c 0,1` with an empty HOME (run R) ended SIGNOFF OPEN in 4485 s with 121.7 core-minutes in its signoff run, every figure equal to run Q's and both planted faults caught. Its circuits and benches are run P's, which took 6052 s. The fixed deck took 987.8 s against P's 1208.8 s, and the tt loop bench alone on one quiet core of the same machine took 26.6 minutes with 753 s for the fixed deck, so the same decks ran about a fifth to two fifths faster than in run P. No change to the benches made the difference, and the margin of about 15 minutes is the machine's. The loop benches still set the run's length, two in a row on one core.

**Settling run stalled at ff after the divider's resizing.** The VCO's new output stages moved the ff tuning table, so the loop bench's presets put vctrl 0.6 mV higher and the reference 0.15 ps earlier than in run R. The ff settling run's first attempt (20 ps, xtrtol 2) then stopped with "timestep too small" at 19.9 ns on node ref, and its retry at xtrtol 1 took 41727 points against run R's 33272, 2154 s of analysis in all (`signoff sim` at ff, commit 9a4bd69, schematic, on a core shared with another run for part of it). Copies of that deck with the retry's reference placement went through at xtrtol 2 under 20, 18 and 16 ps caps, in 32513, 33190 and 34124 points and 976 to 999 s, so the stall is one failed solve on an edge that moves with the time points. The first retry now keeps xtrtol 2 under an 18 ps cap, and xtrtol 1 comes after it.

## Logic

**Keyword ports.** ref and force are SystemVerilog keywords, so the top's ports are ref_clk and force_mode.

**New accumulator inputs floated in its own test.** Inputs with default values on frac_accum stayed floating when it was the test's top level, and a tri0 input aborts yosys-slang. The dither is enabled from the fraction itself, and only outputs were added.

**LMS of gain and coarse step wandered.** Per-cycle sign-sign updates of both coefficients moved to the fine gear at g = 380 against 494 (ff, 7.3), leaving 11 ps rms, and the coarse step chased g up to 61. Updates are now summed over 32-cycle blocks with the step halved at each reversal from 8 codes to 1/16, the coarse step learns only after two halvings, and each coarse-step change moves g by g/C from a table of reciprocals.

**No information from the dither just below an integer.** At 9 - 2^-16 a first dither of -1/4 never wraps, so q - D stayed near 1 and the gain walked from 336 to 617 with codes near 1009. Below an integer the dither now starts upward and the code adds a quarter period. The regressor is sign(q - D - 1/2) in every case.

**LMS settled on a wrong split of gain and coarse step.** With plants that carry the measured local k_f, the cold start at ss on 6.4 ended at g 248 and C 30 against about 201 and 25, with the early trim at 11 against 6 and 7.55 ps rms, and 9 - 2^-16 at ff ended at 253 and 27 against about 454 and 49 with 9.71 ps. A channel that visits only a few residues leaves sign(q - 1/2) and the sawtooth unbalanced and nearly functions of each other, so the raw block sums carried the constant error, which is the trim's to remove, into both coefficients and could not tell a gain error from a coarse-step error. Each block now takes every correlation about its block mean, g and C step on their partial correlations, and C learns only where the two regressors' determinant is at least a quarter of the ideal. Every logic case passes at seeds 1 and 2, with the slowest lock at 23.2 us. The six multipliers of the block update raise yosys's synthesis time from 17 s to about 6 minutes.

**Early flag late at the top codes.** LMS samples early on the DTC's last edge, while the early flag settles 84 to 129 ps after fb at ff and ss, against the 20 ps that the logic bench's plant assumed, and on 6 + 65535/65536 every second dithered edge takes a code near (14, 28), which left after last. last now trails the later of tap 15 and the output by more than fb to early (see the DTC's notes), and the plant takes last as the later of the measured code-0 last and the code's output plus the measured trail, and early as ready the measured fb-to-early delay after fb. The logic bench runs 6 + 65535/65536 at ff, and the model bench a cold start on it at every corner.

**k_f reads 5% low at 0.665 V.** The ladder taps are VDD/14 apart, which the logic takes as 100 mV, so its k_f figure is 5% low at 0.665 V and its code a third of a step higher. The pump's current is a supply fraction over a resistor, so at 0.665 V every code gives 5% less current, and the product of the chosen current and the true k_f, which sets the loop gain, stays where it is at 0.7 V. The k_f counts in the status registers are in units of the ladder step and are read as such. No change was made.

**LMS time-out before the code-limit rule.** With the reset values, 5000 cycles is shorter than the walk to a code limit plus 4096 informative cycles, so a railing gain ends as cause 4 rather than cause 3. The logic bench's code-limit case writes a longer time-out.

**Acquisition judged by frequency only.** With a dead pump on a channel near a band centre, the div count passed and the failure showed as no lock, so the no-acquisition case took a channel midway between two bands. Once the plant drove vctrl through the force path, the midway channel acquired on its second band, since vctrl, left near the high tap by the last count, sat 15 mV from the channel there. The case now takes the centre of band 3 at ss, 47.5 mV from the high tap and 60 mV on either neighbour, and raises cause 2 at 44.9 us.

**Calibration verdicts later.** The force waits move the no-band verdict to about 29 us and the no-acquisition verdict to about 45 us, past the 40 us lock limit, which bounds a cold start that locks. The logic bench's limits for them are 30 and 50 us.

**Calibration verdicts with the follower.** With waits of 100 cycles the no-band verdict comes within 12 us, and the no-acquisition verdict, which now follows two k_f counts of 1536 cycles on each band, within 55 us. The logic bench's limits for them are 12 and 55 us.

**Coarse step walked off in a preset start.** In the first fine-gear preset start the coarse step learned while the loop was still acquiring and went from 33 to 36 against the DTC's 32.8. It now learns only after two gain reversals.

**Accumulator late in a preset start.** The accumulator's reset synchroniser would have released it only on the second last edge, and LMS would have shown a gain of 0 until its presets came through two more synchronisers, so a deck's first feedback edges would have been wrong. A preset start releases the accumulator at once, which is safe because the same edge enables the oscillator, and LMS gives its presets until its first clock.

## Model

**Loop gain with a sampling delay.** A half-period delay factor on the averaged loop gain lowered the phase margin by 1.2 degrees more than the sampled loop shows. The pump's charge lands at the reference edge, which cancels the average half-period delay of sampling. The model uses the exact z-domain gain of the sampled loop.

**Plant and event loop apart by 0.18 ps.** The plant counts the oscillator's phase at the divider's input, while the first event loop read it at the feedback edge. The event loop now takes the divider and DTC path delay, and the two agree within 1e-19 s.

**Zero crossing of the step response.** A 120 ps step at the plan's values crosses zero at 172 ns with a 16.7% undershoot. The 110 ns in the plan fits the 2.5 MHz crossover that review R1 replaced.

**Model bench over its CPU budget.** Three binary band searches and five-point tables came to about 33 oscillator runs a corner. A search in period that shares mid-window points, and a three-point table that reuses the mid point, bring it to about 14. DTC codes now start from the rest listing, the MMD delay comes from one div period at a 6 ps step, and the ISF takes eight kicks on p1 instead of twelve (within 1% of the ring's white noise and 2% of its flicker at tt). The bench takes 9 to 13 core-minutes a corner, over the plan's 6.

**Model bench still over its budget.** Each channel now simulates only the window end on the target's side of its band, which holds every point that places vctrl and k_f (equal to the three-point method within 1e-12 on a kinked curve). All eight pump codes come from one DC sweep a code across the operating points, the ISF's kicked and free copies share one deck, and the MMD delay comes from a deck of its own. The bench takes 7.8 to 9.9 core-minutes a corner against 13.1 to 15.0. Seventeen oscillator runs of 7 to 8 s hold most of the rest, since fewer averaging cycles moved k_f by up to 0.9% through the ring's settling, and each noise deck's operating point goes through gmin stepping.

**Oscillator runs read low by their own settling.** Long kicked runs (84 periods, measured from the thirtieth) at every point the model bench simulates showed that its runs of a kick, 4 settling periods and 10 measured ones read the ring 1.1e-4 to 3.7e-4 low at tt, 3.3e-4 to 6.4e-4 at ss and up to 2.4e-4 at ff, since the ring relaxes over about 1 ns through the band plates' bias, and that the 3 ps step leaves a wobble on the edges of up to about 100 ppm over four periods and 40 ppm over eight. The first run of a corner is now kicked and settles 20 periods, and each later run starts from the stored state of the nearest run (fewest changed bank bits, then nearest vctrl) and settles two to five, measuring four periods, or eight for the close pair that gives k_f (commit ebe9da6, schematic). Against the long runs vctrl now lands within 0.2 mV where it was up to 0.85 mV off, and the worst k_f error falls from 0.70, 0.67 and 1.86% to 0.40, 0.25 and 0.91% at tt, ss and ff, with 25, 18 and 24% fewer oscillator time points. Bands and pump codes stay, bandwidth moves by up to 0.9%, phase margin by 0.12 degree and jitter by 0.006 ps. Lock times move by up to 3 us (ss on 6.4, 20.09 to 17.02 us), which the corrected band table alone reproduces in the old plant, so a cold start's lock time moves by microseconds for changes inside the old runs' own error.

**Operating points through gmin stepping in the noise decks.** The pump's and the ring's noise decks stepped gmin at each of their operating points, six for the pump and 42 for the ring. Each now lists its circuit at rest once and starts every op, ac and noise analysis from that listing (commit 85ea1e5), which takes the ring's deck from about 16000 to 3700 Newton iterations at tt with every printed value unchanged, and the pump's listing, the reset overlap deck and the loop bench's pump offset run on KLU (commit 925c095), within 0.0004 ps. The MMD delay deck stops at the second div rise after release (commit 3a9e4d3), 8.6% fewer points with the same delay. The model bench took 11 to 18% less CPU at tt, ss and ff in runs made back to back with the old bench on a loaded machine.

**Close pair off vctrl on a curved band.** The two-point table from mid-window to the window's end placed the close pair at 0.2727 V at ss on 9.6, where the target lies at 0.2881 V, so vctrl came from the pair's upper point and the window's end and k_f from a parabola through 0.2677, 0.2777 and 0.3325 V, 0.646 per V against 0.665 from two kicked oscillator runs 5 mV either side of 0.2882 V (schematic). The loop bench's settling run at ss then read 8.68% against its model, which had run 4.10% in run E, since the transistors settled faster than a model with k_f 3% low. The pair is now placed again about the vctrl it gives, up to three times, while that lies more than half the pair's span from its centre, and tuning_point at ss on 9.6 gives 0.2881 V and 0.667 per V (tt 0.3453 V and 0.763 per V, commit fa5a0d3, schematic).

**Folding operating points with alter was slower.** Three operating points in one deck took 5.3 s against 1.05 s for one, because each op restarts with gmin stepping. A DC sweep takes about 0.05 s a point.

**MMD delay without wire loads.** The delay deck came from the MMD bench, whose nets carry no {cwire}. With wire loads on every net the delay is 0.6 to 1.1 ps longer (36.8 ps at tt).

**Model and loop bench apart on k_f.** The model bench took k_f from a three-point table across the window, which read 0.47 per V at tt on band 4 where the loop bench's two runs 5 mV either side of vctrl read 0.76, so the model chose pump code 6 or 7 where the loop chose 3. The model bench now refines its table about vctrl the same way, and picks codes 3 to 6 over the corners and channels.

**Cold starts fail on the pump's mismatch offset.** With the worst seed's offset the locked error lies outside the 50 ps lock window, lock detect never counts 256 cycles and cal_fail is raised. The same plant with a 3.5, 20 or 35 ps offset locks in 16.5 to 20.5 us. The bench prints no lock time at a corner where any cold start fails. The matched pump with its damped replica amplifier (see the pump's notes) holds the offset under 9.2 ps, and every cold start then locks (model bench runs on commit ac549e1, 11.6 to 18.7 us at tt, ss and ff).

**Cold-start plant took the slope across the window.** It carried the secant k_f of the band's three-point table, which sent the logic's trim to code 7. It now takes the channel's k_f at its vctrl.

**Early flop's threshold taken at code 0.** The plant took the early flop's own offset as zero, so its trim could place the threshold only from 0 to +31 ps. With the PFD's trim delay in, the seeded draws moved and the worst pump offset at ff became -6.29 ps, below every threshold the plant's trim could reach, and every cold start at ff raised cal_fail (clean-clone run of commit 64e7d54, stopped before its end). The PFD's copy delay places the threshold near zero at the trim's reset preset (+0.39, +5.00 and -2.01 ps at tt, ss and ff on the early trim bench), so the plant now takes zero at the preset with 1 ps a code, and every cold start locks in 11.6 to 21.7 us at tt, ss and ff (model bench runs on commit 1de3f20 with this change). The measured threshold at the corner is not yet in the model bench.

**Model bench run in series.** The planted C2 fault reruns the model bench at tt when the other signoff job has finished, and in run F it took 344 s of wall time, one core idle for most of it, since its filter, DTC, tuning, MMD and offset runs and its four cold starts ran one after another. Those that depend on no other now run side by side, as do the cold starts and the noise runs, each waiting for a core of the pool. On two otherwise idle cores the bench took 256 s of wall time and 6.2 CPU-minutes at tt (commit 8cc6e06, schematic), and printed every figure and note as run F did.

**Forced taps tied to vctrl.** The plant held vctrl on the forced tap, so no cold start saw the force path's lag. It now drives vctrl from the tap through the force path's fitted resistance into the fitted filter, an exact two-pole solution, and the model bench prints the k_f that the logic's counts read over the tap span against the plant's local k_f (within 0.09 to 1.59% at tt, commit 812ed9b, model), and the loop rows at the pump code each cold start chose. The first solution used scipy's matrix exponential, whose threads took the logic bench from about 2 to 22 CPU-minutes on three cores. A closed form in plain floats takes 2.5 us a step.

**Fitted tuning shape fell at the top of the window at ff.** After the divider's resizing of the VCO's output stages, CI's model bench stopped at ff before any cold start ("band 0 does not rise with vctrl over its span"), so bandwidth, phase margin, lock time, jitter, force_wait and kf_read had no ff value (CI's run of commit 7c35fc4 on eight cores). The degree-6 shape fitted to the pooled runs of bands 10, 16, 17, 22 and 27 fell at the window's top end, a slope of -0.044 per volt of its mid-window frequency at 0.535 V, across the 67 mV gap between the first band's run two tap spacings above mid and the window's end, where the ring's curve flattens (band 27 at ff rises 1.5% over that gap and 2.0% over the 51 mV below it). Runs halfway into both end gaps now join the first band's runs, two oscillator runs a corner of about 2 s each. With them the ff fit rises over the whole window, its smallest slope 0.093 per volt, and meets every run within 739 ppm (the same runs fitted by hand, commit 7c35fc4, schematic).

**DTC rest listing read half-written.** The model bench's DTC delays, edges and steps each ran the DTC's rest operating point in the same folder, and when they ran side by side one job rewrote the deck while ngspice read it for another, which stopped the model bench at ss with "incomplete or empty netlist" (by hand on three cores). The first job now runs the listing and the others take its answer.

## Noise

**Kicked ring drifted against its own period.** Fitting each stretch between kicks with one period left 78 fs residuals against kick responses of 100 to 400 fs, because the band plates settle through their bias resistors over about 1 ns. Each step is now read against an identical run without kicks.

**trtol of 7 scattered the phase steps.** The kicked and unkicked runs took different step sequences, which scattered the steps by about 100 fs. The kicked and free copies of the ring now sit in one deck and share every time step.

**Loose tolerances bent the ISF.** With both copies in one deck, ngspice's own chgtol of 1e-14 C read the ring's jitter 3.5% high at tt. Kicks of twice the charge gave the same answer and a 2 ps step cap made it worse (5.5%), so it was a bias of the integration, not noise. The ISF deck runs at chgtol=1e-15 with trtol=7.

**Steps read on ck came out 9% high at ff** at that tolerance, on its sharp edge. They are read where p0 crosses mid-swing, within 0.1% of the tight run at ff and 2.1% at tt.

**An edge soon after a kick may not show its step yet.** A kick at phase 0.61 left the next edge, 0.39 period later, untouched. Kicks are two periods apart, in order of phase, 24 in all (eight on p1 and n1, four on each rail).

**Top-level source on an inner node.** A source on x1.y made a new node and read zero current. Probe copies of the subcircuits bring the inner nets out as ports.

**Reference pad overestimated.** The 50 Ohm pad forgets its noise within RC, far shorter than its edge, so the first estimate was 100 fs. The net's conductance from the AC run now limits the memory, giving kT/C.

**Singular matrices at the DTC's pass gates.** Holding nets on both sides of an off pass gate made the matrix singular, so the mux nets stay free and their noise is left out.

**DTC noise transient ran twice.** ngspice in batch mode reruns a deck that has .meas lines and a .control block that runs it. The control block now ends with quit.

**Ring flicker summed in amplitude.** The ring's flicker term was the node's whole flicker under one sensitivity, nodes x mean(h sqrt(K))^2, so the pull-down lobe of h cancelled the pull-up lobe although their devices' noise is independent. The ring noise deck now reads each device on p1 at every held phase (.noise with per-device output) and adds mean(h sqrt(K_d))^2 over the devices. At tt ring flicker went from 2.6e-14 to 1.16e-13, the 1/f^3 corner from 184 to 482 kHz and VCO jitter from 0.650 to 0.711 ps, and at ss from 0.905 to 0.959 ps (noise bench on commit 4574b03 with run G's loop, model). The stage pull-down gives 9.4e-14 of the 1.16e-13 at tt. Split in two groups instead of by device the term is 9.9e-14, since the stage and latch pull-ups act at different phases.

**Pump flicker weighted by the duty.** A slow current noise leaves share x itself as charge each cycle, so its weight is share squared, 1.3e-4 at tt, where the duty itself had been used. The off state takes (1 - share)^2. Pump jitter moved from 0.221 to 0.219 ps at tt.

**Edge conductance took the driver's gain.** The edge-noise decks of the DTC and the reference path held every net of the path at once with an AC source on each counted hold, so the AC current read at a net also carried its driver's transconductance from the net before it, and the net's conductance came out 1.98 mS at the DTC's fine node against 0.78 mS with its own source alone. A larger conductance shortens the net's noise memory, so the edge jitter read low. Each crossing's deck now drives only its own hold (commit 93395d5), and the DTC's edge jitter at code 1023 rose from 0.80, 1.29 and 0.58 to 1.51, 2.65 and 1.08 ps rms at tt, ss and ff, and the reference path's from 0.040, 0.056 and 0.032 to 0.062, 0.084 and 0.051 ps (schematic). A test drives a held net through 1 mS from a held neighbour and reads 1 mS with its own source and 2 mS with both.

**Reference noise deck loads ref with three flops.** The reference path's noise transient loads ref with the clock or data pins of three kit flops, a reference flop, a twin and the early flop, while in the phase detector ref reaches one flop's clock pin and the trim delay's 1-fin input, and the twin and early flop hang on ref_late. The deck was not changed, since the reference path gives 0.010 ps of the 1.38 ps at tt (run Q), and its loads are to follow the phase detector when the deck is next touched.

## Calibration

**Plant bands were straight lines.** The logic's plant gave every band one straight tuning line with the channel's local k_f, so the logic's counts read that k_f by construction, while on transistors they read the secant between the taps, up to 20% above the slope at the lock point (design review, review of the repaired calibration, U4). The plant's bands now follow the transistor oscillator's curve at the corner: one shape, a polynomial in vctrl fitted to runs of the bands the cold starts use, scaled to each band's own runs (model/plant.py, TuningCurve). Fitting each band on its own with a sixth-degree polynomial wiggled between the runs and put local slopes off by more than the trim's step, so every band takes the pooled shape. The path through the force and the filter is integrated exactly in the plant, and model/trim.py holds the logic's trim arithmetic for the model bench.

**A parabola read the secant.** Every band's curve is S-shaped, with its inflection near mid-window, and k_f falls by about 2.5 times toward the window's ends. A parabola through counts at the low, mid and high taps, evaluated at the lock point, has near mid the same slope as the secant, since the cubic term that bends the curve cancels between the outer taps, so the first attempt read 7.7, 29.5 and 10.0% at tt, ss and ff (counts of 1024 cycles, worst window phase, model).

**No channel fell back to its second band.** lock_time's cold starts all passed the coverage test on their first band, and none of the channels of the frequency plan fails it at every corner. The fallback cold start is built on a channel midway between 8.0's band and its neighbour (8.071, 7.929 and 8.042 at tt, ss and ff) by writing half_window to 0 mV, so that the first band fails the coverage test, and back to 130 mV when the sequencer turns to its second band.

**k_f read against the slope at the lock point.** kf_read stands in the pending list. Four attempts were made, each on every corner with the logic in Icarus around the model's plant and k_f read at the worst window phase against the slope at the lock point (model).

| Attempt | Read | tt | ss | ff |
|---|---|---|---|---|
| run J's secant | two counts of 512 cycles at the outer taps | 16.0% | 15.0% | 12.5% |
| 1 | slope at the lock point of a parabola through counts of 1024 cycles at the low, mid and high taps | 7.7% | 29.5% | 10.0% |
| 2 | slope of a cubic through the same three counts, its cubic term set by a shape register (commit 14f5970) | 6.54% | 10.47% | 7.95% |
| 3 | the same cubic through counts of 2048 cycles | 3.1% | 6.2% | 4.6% |
| 4 | two counts of 1536 cycles at the outer taps, the secant scaled by a design curve's slope over secant at the lock point (commit 1ea5b6b) | 4.47% | 4.54% | 6.58% |

The third attempt's counts took a cold start to about 49 us against the 40 us of lock_time. The fourth scales the secant by (1 - 3 rho u^2 + 2 tau u) / (1 - rho), with u the lock point in tap spacings from mid, rho the design curve's cubic term and tau its quadratic term against its linear one, from the shape register (41, rho 0.040) and the tilt register (-12, tau -0.012). A mid count would weigh each count by 8|u| and adds more error than it removes. The corners' own curves run from 42 to 74 in shape and -9 to -80 in tilt, and their quadratic term from -0.025 (ss) to -0.108 (ff) of the linear one, so no one design curve holds 5% at ff. Over every channel of the plan the fourth attempt reads 5.85, 8.20 and 8.21% at its worst. A rational form of the curve was not built.

**kf_read at tt over 5% after the divider's resizing.** Between run Q and run S the VCO's output stages were resized and the divider's phases took the monitor front end's taps, and the tuning curves moved. Which change moved them was not run apart. In run S (commit 1fdf460) the fourth attempt's read is 5.18, 4.04 and 6.34% at tt, ss and ff at its worst, against run Q's 4.47, 4.54 and 6.58%, and the fallback channel at tt now misses (band 8 locked at 0.381 V, local k_f 0.641 per V). The corners' own curves now fit 60, 42 and 72 in shape and -33, -8 and -77 in tilt against the registers' 41 and -12, and over every channel of the plan the read is 6.30, 9.83 and 7.58% at its worst. The registers were not refitted to the new curve, since no one design curve holds 5% at ff and tt together, and kf_read stays pending.

## Monitor front end

**Sampler trim bunched at the slow codes.** The first ring had one slow stage, a NAND whose output ramps on the starved current, and two plain inverters. The inverters undid the reset as soon as ring0 fell back through their threshold, so at large trim loads ring0 fell only to about 0.15 V before the next ramp, and the eight codes spanned 204 to 401 MHz at tt with codes 4 to 7 within 12%. A 0.3 fF capacitor from the third stage onto the second stage's gate, behind its 1 MOhm gate resistor, now kicks that gate past the threshold it has just crossed, so the reset lasts about the resistor's time constant and ring0 returns to VSS at every code. The periods then step almost evenly with the trim load.

**Sampler spread with ideal capacitors.** With the timing load and trim as ideal capacitors the first ring ran about twice as fast at ff as at ss at every code (493 against 248 MHz at code 0), since the bias block's sampler current goes from 11.6 uA at ss to 27.3 uA at ff and the capacitors follow cscale the other way. Pmos varactors, whose inversion charge rises and falls with the starved current, bring the ratio to 1.3 to 1.6, and codes 0 to 7 now cover 175 to 389 MHz at ss and 231 to 627 MHz at ff (monitor_fe bench on commit 7348ee8, schematic).

**Singular varactors at the operating point.** The varactors' internal nodes showed as singular whenever the operating point went into gmin stepping, which the bench's deck does at every corner. At ff with a 1e-4 relative tolerance source stepping failed as well. The bench keeps 2e-4 in its placed runs, where the operating point holds at tt, ss and ff, and the loop decks keep ngspice's own tolerance.

**Flops read edges after their sampling edge.** With the comparator taking the mux output against a mid-supply reference, and later against the output and its inverse, a data edge that reached the flop 5 to 8 ps after the clock's mid-supply crossing still read as the new level at tt. The mux output rises over about 60 ps, and the comparator's outputs took 10 to 20 ps to regenerate, during which a late edge either overtook the reference side or switched off the side that was winning. A stronger cross-coupled pair and an equaliser on the pair's sources did not move it. The mux output now drives a data inverter whose supply switches open as the flop's clock rises, so the comparator sees the level held at the sampling edge. With the switches' gates driven through 12 and 40 kOhm the flip of both edge directions lies within -1.1 to +1.4 ps of the sampling edge at tt and ss. This cost four devices over the 120 aimed at.

**Precharge from the ring stalled the comparator.** Precharging the comparator from the ring's second stage, one stage ahead of its clock, left the precharge devices half on, since that stage's output rises slowly behind its gate resistor, and the outputs sat near mid-supply for 20 ps before a late edge decided them. The precharge is back on the flop's own clock.

**Sampling edges that moved between runs.** The placed runs, which differ only in where their data edges lie, moved the later sampling edges by up to 2.3 ps from each other. The reset's end is set by ring0's gate decaying through 1 MOhm, and Newton's default 0.1% tolerance on that node, about 0.35 mV, is about 0.6 ps of its crossing. At a relative tolerance of 2e-4 the runs agree within 0.22 ps at tt, ss and ff. The first run, which also times the trim sweep, keeps the default tolerance and a 7 ps step, so the placement is corrected once from a placed run and the second placed run is judged against the first.

**Time step stalls in the bench.** The bench's long run stopped with "timestep too small" at a 10 ps largest step at tt and ff. It runs at 7 ps, with 5 ps as a second attempt, and the placed runs at 5 ps with 3 ps as a second attempt.

**Short first period after a trim change.** A code change puts the trim pins' charge onto ring0, and when it came just before a reset the next period at tt ran 5% short and moved code 2's reading from 324.5 to 343.8 MHz between two runs. Periods that start within 0.3 ns of a change are left out, and each code runs 13 ns.

**Bench CPU at ff.** The bench takes 61, 68 and 75 CPU-seconds at tt, ss and ff, over the minute aimed at by 15 s at ff, where the sampler's shorter periods put 18100 points in the 107 ns sweep at a 7 ps step.
