Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the
plan. Each finding below was shown with a concrete failing case. A second reading of the plan
found three more cases (S1 to S3), which are entered here in the project's own words. The column
"Covered" says whether the covering test or run exists and runs in CI today.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered
   * - R1
     - With the crossover at 2.5 MHz the closed-loop -3 dB point is 3.6 MHz at typical, above
       the 3.375 MHz limit before any spread.
     - serious
     - Crossover 1.7 MHz with I_cp 27 uA (trim 16 to 45 uA), R 4 kOhm, C1 90 pF, C2 4.5 pF.
       The loop filter block has exactly these values.
     - Yes. The model bench prints bandwidth_mhz and phase_margin_deg on 6.4, 8.0 and 9.6 at
       every corner, from the loop filter's AC run, the measured k_f and the measured I_cp.
   * - R2
     - Band search clocked by ref cannot count div edges near 250 MHz, so it walks to band 0.
     - serious
     - Counter clocked by div, gated by a window synchronised from ref, read after a
       synchronised done.
     - Yes in RTL. band_search counts div in its own domain; the logic bench's cold starts on
       6.4, 7.3 and 9.6 at each corner's plant find the band. The flow's crossing report is not
       built.
   * - R3
     - A five-step binary search keeps one side of the target, and at ss the kept band can need
       vctrl below the pump's compliance.
     - serious
     - Count the other neighbour too and keep the nearer band, then try the other neighbour
       before raising cal_fail.
     - Yes in RTL. The logic bench's case midway between bands 0 and 1 at ss keeps a band that
       covers the channel. The model bench's cold starts lock at every corner (see C3).
   * - R4
     - The DTC code ran one cycle ahead of the carry it cancels, and the modulus changed
       partway through a running MMD cycle.
     - serious
     - The code uses the residue of the update that set the ending cycle's modulus, and the MMD
       registers its modulus on its own output.
     - Yes. The frac_accum cocotb test checks carries, moduli, residues and codes on 6.4, 7.3
       and 9.6 against hand-computed sequences, and the loop bench's phase_error_ps at 9.6 runs
       the logic in the loop. The logic bench's cold starts on 6.4, 7.3 and 9.6 converge LMS
       at every corner's plant.
   * - R5
     - On a fraction within 2^-16 of an integer q stays below 1/2 for 131 us, so LMS rails on
       the early flop's offset.
     - serious
     - Zero-mean +-1/2 dither while LMS trains near an integer; the code-limit failure counts
       only cycles where the regressor toggled.
     - Yes in RTL, with the dither changed by A2. The logic bench's cases at 8 + 2^-16 (tt) and
       9 - 2^-16 (ff) lock with LMS converged.
   * - R6
     - Duty-based offset capture cannot see path skew between the two monitor flops.
     - serious
     - Exchange the flops and average, take flop offsets from the I/IB and Q/QB duty pairs, and
       read the sign from a skew_en count.
     - Not yet. The monitor's front end is built, but its controller and sampling model are
       not, and monitor_skew is pending.
   * - R7
     - One count at N = 360,000 spreads by T/1200, so the counting spread alone reaches 1.2 to
       1.6 ps at 3 sigma.
     - serious
     - The controller averages K = 4 full sets.
     - Not yet. The monitor controller and model are not built.
   * - R8
     - QB had no dummy for the MMD clock input, so it switched 0.8 to 1.6 ps early.
     - moderate
     - I, Q, IB and QB see equal loads: the MMD input on I, a transistor copy of it on the
       other three, and equal monitor loads on all four.
     - Yes. The loop deck loads the four phases equally, and the divider bench (benches/divider.py,
       deck benches/decks/divider.sp) carries the MMD's clock input on I, a transistor copy of it
       on Q, IB and QB and monitor_fe's taps on all four. Rows iq_spacing, duty_low and duty_high
       and their wire-doubled twins are met in run S, 2.28 and 2.56 ps at worst against 3 ps.
   * - R9
     - A realistic ring at 3 mW gives about 5.2 ps, over the 5 ps jitter limit.
     - moderate
     - VCO budget raised to 10 mW with large-area starving devices; loop budget 15 mW of 32.
     - Yes. loop_power is measured on transistors at typical, and the model bench prints
       jitter_ps with the jitter by source, an estimate from .noise and ISF sensitivities.
   * - R10
     - The full transistor closed loop takes 70 to 180 minutes a corner.
     - moderate
     - Time the full run once at typical; over 30 minutes, CI uses the settling run and ten
       transistor cycles from lock, each figure naming its run.
     - Yes. The README records the timed run and CI's wall time, and the loop bench prints
       the run behind each figure.
   * - S1
     - A code change clocked by the DTC's own output edge can reach the mux before the same
       div edge has reached the newly selected tap, so fb falls and rises again and the PFD
       sees two feedback edges.
     - serious
     - The DTC gives a second output, last, taken after the final tap of its chain, and the
       logic that sets the code is clocked by it, so the code changes only while every tap
       holds the same level. The MMD keeps div high long enough for that window.
     - Yes. The DTC bench prints extra_edges for a code change timed from last (row
       dtc_single_edge, at most 0) and, printed only, the count for the plan's original timing.
       The stated example (q from 0.2 to 0.8 of 417 ps, code 100 ps after fb) gave no second
       edge at tt in this DTC, because its 180 ps from tap to output lets the edge pass the new
       tap first; a jump of more than about 280 ps would still give one.
   * - S2
     - A static offset of the early flop against the pump's locked phase (about 15 ps) drives
       sign-sign LMS to a gain about 9% off on 9.6, and to an in-band spur near integers.
     - serious
     - A trimmable delay ahead of the early flop, set until early averages zero before and
       during LMS, and the measured flop and pump offsets in the model's LMS.
     - Yes outside CI. The PFD takes ref to its early flop through a delay of 32 codes of about
       1 ps, whose threshold runs from -14.7 to +14.8 ps at tt, -10.6 to +19.7 ps at ss and
       -18.2 to +13.2 ps at ff (make early-trim on commit eddb94b, schematic), so it covers the
       matched pump's seeded offsets (C3). The logic trims it before and during LMS, the logic
       bench's case with an offset at the end of the trim range locks, and both loop decks
       wire the logic's trim to the PFD. The threshold sweep is not in CI, and the model's
       plant still takes the flop's offset at code 0 as zero.
   * - S3
     - The overlap of I and QB ends at QB falling, so a duty error on QB reads as I/Q skew that
       offset capture cannot remove.
     - serious
     - Compute the delay as count(I, VDD) - count(I, Q), averaged over exchanged flops, which
       measures I rising to Q rising, and give the model independent edge errors on all four
       phases.
     - Not yet. The monitor's controller and sampling model are not built; the rule stands in
       its description and the case is pending.

Review of the first transistor cut
----------------------------------

The first transistor cut was read by two more reviewers, one on the circuits and one on the
benches and figures, and the plan for the parts still to build by a third. The column "Covered"
says what covers each finding in CI today.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered
   * - C1
     - The divider bench drives ck and ckb from ideal complementary pulses, so the VCO's own
       output path never reaches the I/Q figure.
     - serious
     - Drive the divider bench from the transistor VCO's output path, with mismatch on its
       buffers.
     - Yes. The divider bench drives the divide-by-2 from the transistor VCO at the band and
       vctrl that give 2.4 GHz at the corner, with 10 mV sigma of threshold mismatch on the VCO's
       output stages, the divider, the taps, the clock-input copies and the buffers over eight
       fixed seeds. Run S meets iq_spacing, duty_low and duty_high at every corner with both wire
       loads. Sixteen seeds used while sizing reached 3.29 ps at ss, over the limit (datasheet,
       divider and buffers).
   * - C2
     - The loop bench chose the pump code from the design current divided by rscale again, so
       the crossover was 1.35 MHz at ss and 2.3 MHz at ff.
     - serious
     - Every bench and the model use the pump's current measured at the corner, and the code
       follows k_f alone.
     - Yes. blocks.choose_icp_code picks the code from all eight measured currents; the loop
       and model benches print the code and current they used.
   * - C3
     - The PFD's reset pulse was 126 ps at ss and 0 C, and the pump's mismatch moves the
       locked offset by tens of ps between seeds.
     - serious
     - A reset delay from a pmos-loaded stage, 40.6 to 59.7 ps at every corner and crossing. The
       pump runs with fixed seeds and the model takes the worst offset.
     - Yes. The reset pulse is checked by pump.reset_pulse at the corners and crossings
       (make crossings, on an earlier pump). The pump's sources run at 240 nm in one-fin
       instances, and the seeded offset is -2.6 to +9.2 ps over 8 seeds at tt, ss and ff
       (pump.static_offsets on commit ac549e1). Its replica amplifier follows a trim code step
       within 7.2 ns at ss, which the first matched pump did not, and which had failed the
       correction check in the deck with the logic top. The model bench's cold starts lock at
       every corner.
   * - C4
     - The top of band 0 is 5.29 GHz at ss against 4.8 GHz needed, 10% margin before wire
       loads grow.
     - serious
     - Keep the range with wire loads doubled at every corner, as project rows.
     - Yes. Project rows output_low_wire2x, output_high_wire2x and band_overlap_wire2x hold the
       range with every wire load doubled, and run S gives 2.634 GHz at the top of band 0 at ss
       with the wires doubled, 9.8% over 2.4 GHz. The datasheet's wire table gives every moved
       margin at each corner.
   * - C5
     - The monitor stub loads only switched-off mux legs, while the selected phase also drives
       its comparator.
     - moderate
     - Each phase drives the monitor through its own always-on tap inverter.
     - Yes. monitor_fe gives each phase an always-on tap inverter of 2 and 2 fins, and both muxes
       read the tap outputs. It loads the phases in the divider bench and in the loop's
       all-transistor deck, where run S meets every loop row with it.
   * - C6
     - The loop bench chose pump code 0, the bottom of the trim, at tt and ss.
     - serious
     - The trim is re-centred on the measured k_f of 0.73 per V: 8.73 uA x 1.155^code.
     - Yes. The pump's trim_code gives codes 3 to 5 at the corners and crossings, each with two
       codes to spare either side, and the loop and model benches print the code they chose.
   * - V1
     - The settling run preset the filter so that only the fast mode was excited, and stopped
       at 144 ns.
     - serious
     - A plain 70 ps reference step from the locked filter for 50 cycles, compared with the
       model's step response from the same state.
     - Yes. The loop bench prints step_error_pct (row model_agreement) beside the lock rows.
   * - V2
     - Same cause as C2 in the loop bench's start and printed crossover.
     - serious
     - As C2.
     - As C2.
   * - V3
     - count_error counted I edges between reference edges, which a miscounting divider leaves
       unchanged.
     - serious
     - Count I edges between the feedback edges of the ten cycles less the moduli sent, and
       check each divider period.
     - Yes. Rows lock_count and divider_count (a project row).
   * - V4
     - correction_sign was shown for a lag only.
     - serious
     - A reference jump turns a 40 ps lag into a 40 ps lead in the same run, and each window's
       charge must be within 25% of I_cp times the error sum.
     - Yes. Row lock_correction.
   * - V5
     - The VCO bench read ck/2 with 1 fF loads, so the divide-by-2 was never shown at 7.4 GHz.
     - moderate
     - One run a corner at the fastest point carries the loop's loads, and every run checks
       that I makes half the ck cycles.
     - Yes. Project row vco_division.
   * - V6
     - The locked run drifted 4.6 ps a cycle at ss.
     - serious
     - vctrl is set from a run of the transistor deck with the phase detector held in reset,
       by a Newton step on the local k_f.
     - Yes. The loop bench prints the drift and forces correction_sign below 1 above 0.5 ps a
       cycle.
   * - A1
     - A lock time-out counted from closing meets lock detect that starts after LMS, so every
       fractional channel ends in cal_fail.
     - serious
     - Each time-out is counted from the step it guards.
     - Yes in RTL. The logic bench has one case for each cal_fail cause and cold starts that
       lock on 6.4, 7.3 and 9.6.
   * - A2
     - The near-integer dither was never cancelled, so LMS trained the gain toward zero.
     - serious
     - Code and regressor from q - D, with a dither of +-1/4.
     - Yes in RTL. Logic bench cases at 8 + 2^-16 and 9 - 2^-16, and a known-answer check of
       the dither.
   * - A3
     - A band within 3% of the channel rejected channels midway between bands at ss.
     - serious
     - Test coverage of the channel from the counts at mid and mid +- 50 mV.
     - Yes in RTL. Logic bench case midway between bands 0 and 1 at ss.
   * - A4
     - With the DTC step 1.1 to 3.1 ps over corners, one preset of g is up to 67% off and plain
       LMS takes about 56 us.
     - serious
     - Gear-shifted sign-sign LMS over 32-cycle blocks, the step halved at each reversal.
     - Partly. The logic bench's cold starts from one preset lock in 14 to 25 us at every
       corner's plant. The model bench's cold starts lock at every corner (see C3).
   * - A5
     - CI's CPU time would not fit a 2-core machine in 120 minutes.
     - serious
     - Budget each run in core-minutes and make benches cheaper.
     - Yes for two cores. A clean clone of commit 8cc6e06 under taskset -c 0,1 with an empty HOME
       (run G) passed in 5349 s with 171.6 core-minutes in its signoff run, within CI's 120
       minutes and the 90 that leave room for the divider, monitor and flow, the latter by 51 s.
       The signoff run on eight cores (run H) took 169.4 core-minutes against 140, and that budget
       stands in signoff/pending. .ci/run prints the CPU time, also when signoff fails.

   * - A6
     - The monitor's counting spread is under-budgeted with K = 4.
     - moderate
     - K = 6 sets.
     - Not yet. The monitor controller and model are not built.

Review of the calibrated loop
-----------------------------

The loop with its logic, model and pump trim, every binding row met at tt, ss and ff but the
divider, monitor and flow rows, was read as a design review of the model and its parameter
sources, the noise estimate, the loop bench's figures, the circuits and the logic. The column
"Covered" says what covers each finding in CI today.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered
   * - T1
     - The k_f counts start 128 ns after the force changes, while vctrl follows the force
       through a 0.7 to 1.0 us time constant, so k_f reads 28% low at tt and 46% at ss and the
       pump trim lands high.
     - serious
     - A low-impedance force path or a count that waits four time constants; the plant forces
       vctrl through the measured source impedance, and bandwidth and phase margin are printed
       for the code the logic's cold start chose.
     - Yes. A window ladder of a quarter the resistance and 8-fin force switches brought the force
       path's slow time constant to 0.52, 0.77 and 0.32 us at tt, ss and ff, and the sequencer
       waited force_time, 800 cycles, after each force change (a follower has since replaced the
       switches, see U2). The model bench fits the force
       path's resistance from a transient of bias, pump and filter at each corner, its plant
       drives vctrl through it, and rows kf_read (at most 5%, met with 0.09 to 4.27%) and
       force_wait (at least four time constants, 4.13 at ss) judge it in run J, with bandwidth
       and phase margin at the pump code that each cold start chose. Known-answer tests hold
       the force path's fit, the driven filter's solution and the counted k_f.
   * - T2
     - The DTC's last output leads the output of its largest codes and the early flag's
       settling, so on a channel near an integer LMS reads the previous comparison's flag.
     - serious
     - Clock the code register from a copy that trails the largest code's output and the early
       flag, keep div high past it, and give the plant the measured delays.
     - Yes. last is the later of tap 15's path and out, four loaded stages on. Rows
       dtc_last_margin and dtc_last_margin_wire2x (last over the output plus fb to early at
       codes 0 and 1023) and dtc_div_high_margin (div's shortest high time in the frequency
       plan against last at the largest code sent there) are met at every corner in run J. The
       plant takes the measured last and fb-to-early delays, the model bench's lock_time
       includes a cold start on 6 + 65535/65536 at every corner, and the logic bench runs it
       at ff (case largest_code_ff).
   * - T3
     - The ring's flicker term sums the pull-up and pull-down devices in amplitude, so opposite
       lobes cancel, and the pump's flicker is weighted by the duty where its square belongs.
     - moderate
     - Sum each device group's weighted flicker in power.
     - Yes. The noise bench sums each ring device's weighted flicker in power and weights the
       pump's flicker by the share squared, held by known-answer tests, and row jitter takes it
       in run J (1.24, 1.71 and 0.98 ps at tt, ss and ff). doc/phase_noise.png is drawn from
       run J's noise record at tt.
   * - T4
     - The loop bench's model took R, C1 and C2 as design values, so under the planted C2 fault
       it compared the netlist against a constant.
     - moderate
     - The loop bench takes R, C1 and C2 from the same AC fit of loop_filter as the model bench.
     - Yes. Row model_agreement, on the loop bench's filter fit, in runs G and H. A loop bench
       test holds the model to the fitted values, with C2 at the fault's 45 pF.
   * - T5
     - The settling run ends at cycle 50, just past the first zero crossing, so the undershoot is
       never compared.
     - moderate
     - A 120-cycle settling run at tt and ss as a make target.
     - In part. make long-settle runs it at tt and ss (benches/long_settle.py), and the
       datasheet records its step error over the whole run, at ss again after U3's fix (commit
       01ee126). CI does not run it, since the two-core CI has no room for its CPU.
   * - T6
     - A clean clone under taskset -c 0,1 ran 180 minutes and failed, since the loop bench's own
       time-outs stopped its settling runs while up to four ngspice runs shared two cores.
     - serious
     - Benches bound runs by count only, no bench runs more simulations than its cores allow, and
       the decks are cheaper.
     - In part. Run G, a clean clone of commit 8cc6e06 under taskset -c 0,1 with an empty HOME,
       passed in 5349 s, and run H of the same commit on eight cores, both recorded in the README.
       The earlier run F of commit 3007c8b passed in 6302 s, over the 90 minutes. Run K of commit
       df74241, with the fixes of T1 to T3, passed in 6230 s on two cores, within CI's 120
       minutes but over the 90, and run J of the same commit on eight cores in 2352 s. See U1
       for the two-core runs since.

Review of the repaired calibration
----------------------------------

The repairs of T1 to T3 and T5 were read again, with the changed circuits, the logic's plant and a
two-core CI run of commit d24a54d. The four findings are below.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered
   * - U1
     - On two cores the logic bench waited behind the ff loop bench for a core for all of its 10
       signoff minutes without running a case, and the run ended SIGNOFF FAIL. Whether a bench
       starved depended on the order in which the benches met.
     - serious
     - Each bench takes its share of the given cores from its start and waits for no core that
       another bench holds. The README records each CI run with one fixed deck's analysis
       seconds.
     - Yes. benches/cores.py gives a bench under signoff one simulation at a time and a bench
       run by hand every given core, with no pool between benches, held by tests/test_cores.py.
       .ci/run prints the tt settling run's analysis seconds with its held run, and the README
       records every CI run with it. Run R, a clean clone of commit 15b8995 under
       `taskset -c 0,1`, ended SIGNOFF OPEN in 4485 s with both planted faults caught and every
       bench giving its rows a value, within the 90 minutes. Runs L, N and P before it, on the
       same circuits or their forerunners, took 6052 to 7219 s with fixed decks of 1204 to 1534 s
       against run R's 988 s (README, CI).
       With the divider bench, the monitor front end and the wire-doubled oscillator rows,
       runs T and W, clean clones of commits 1fdf460 and 0226dec under `taskset -c 0,1`,
       ended SIGNOFF OPEN in 5146 and 5226 s with all three planted faults caught.
   * - U2
     - Three force waits of 800 cycles add 9.6 us to every cold start, a channel whose first band
       fails coverage repeats two waits and both counts, and no cold start of lock_time takes
       that path.
     - serious
     - A follower force path with waits of about 100 cycles, force_wait still met, and a cold
       start that falls back to its second band in lock_time and in the logic bench.
     - Yes. cp_follower drives the filter's integrating node through 250 Ohm, with slow time
       constants of 27.1, 40.5 and 17.2 ns at tt, ss and ff, and force_time is 100 cycles.
       Rows force_wait and lock_time, whose cold starts include a fallback on a channel midway
       between 8.0's band and its pair at every corner, are judged in run M. The logic bench
       runs the fallback at every corner (cases fallback_tt, fallback_ss and fallback_ff).
   * - U3
     - The pump offset was measured with fb from a 2-fin driver, 4.4 and 6.0 ps from 20 to 80%
       at tt and ss, while the loop's fb is the DTC's output, 10.2 and 17.0 ps, and the ss
       settling run sat 4.9 ps below the model from cycle 35 on.
     - moderate
     - Measure the offset with fb through the DTC's output stage and loads, in the loop bench's
       presets and in the model's plant, and record the 120-cycle ss run after it.
     - Yes. blocks.dtc_feedback drives fb through the whole DTC at code 16 in both benches. The
       offset moved from 1.84 to 0.40 ps at tt and from 3.52 to 0.39 ps at ss, and the
       120-cycle ss run (commit 01ee126) reads 11.16%, its mean difference from cycle 35 on
       0.00 ps. Row model_agreement takes it in run M, 6.68% at ss, where the 3 to 4 ps below
       the model over cycles 10 to 30 of commit 01ee126 did not appear; which change removed it
       was not run apart (design notes, loop deck).
   * - U4
     - The plant gave every band one straight line with the channel's local k_f, so kf_read
       could not fail, while on transistors the counts read the secant, 20% above the slope at
       ss on 6.4, and counts of 512 cycles were coarse.
     - serious
     - Plant bands that follow the transistor oscillator's curve at the corner, a trim from the
       slope at the lock point with counts well under 5% an edge, and kf_read judged at the
       worst window phase.
     - In part. The plant's bands take a shape fitted to the transistor runs of the cold
       starts' bands (model/plant.py), the trim reads two counts of 1536 cycles scaled by a
       design curve's slope over secant, and the model bench reads kf_read at the worst window
       phase with bandwidth and phase margin at the chosen code. tests/test_trim.py and the
       logic bench's case secant_tt hold a plant whose secant is 20% above its slope to the
       slope's code. kf_read stands in signoff/pending with four recorded attempts. Run S reads
       5.18, 4.04 and 6.34% at tt, ss and ff, against run Q's 4.47, 4.54 and 6.58% before the
       VCO's output stages were resized for the divider.

Later findings
--------------

Faults found in the built design after the reviews above, each shown with a failing case.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered
   * - D1
     - Enabled from rest under mismatch, the ring latched with each p node equal to its n node
       on up to 7 of 32 runs.
     - serious
     - An ordered enable chain and a watchdog that restarts a latched ring.
     - Yes, row vco_startup.
   * - D2
     - With the ring's core mismatched, the I/Q spacing error reached 4.22 ps at ss.
     - serious
     - ck and ckb through capacitors into first stages biased at their own output's mean.
     - Yes, rows iq_spacing and iq_spacing_wire2x.
