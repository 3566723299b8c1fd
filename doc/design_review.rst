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
     - Not yet. The model bench rows bandwidth and phase_margin are pending until the model is
       built.
   * - R2
     - Band search clocked by ref cannot count div edges near 250 MHz, so it walks to band 0.
     - serious
     - Counter clocked by div, gated by a window synchronised from ref, read after a
       synchronised done.
     - Not yet. The band search logic is not built; its logic bench case is pending.
   * - R3
     - A five-step binary search keeps one side of the target, and at ss the kept band can need
       vctrl below the pump's compliance.
     - serious
     - Count the other neighbour too and keep the nearer band, then try the other neighbour
       before raising cal_fail.
     - Not yet. Band search is not built. The loop bench picks the preset band the same way
       (nearest band at mid-window) from its own oscillator runs.
   * - R4
     - The DTC code ran one cycle ahead of the carry it cancels, and the modulus changed
       partway through a running MMD cycle.
     - serious
     - The code uses the residue of the update that set the ending cycle's modulus, and the MMD
       registers its modulus on its own output.
     - Yes. The frac_accum cocotb test checks carries, moduli, residues and codes on 6.4, 7.3
       and 9.6 against hand-computed sequences, and the loop bench's phase_error_ps at 9.6 runs
       the logic in the loop. LMS convergence cases are pending with the logic bench.
   * - R5
     - On a fraction within 2^-16 of an integer q stays below 1/2 for 131 us, so LMS rails on
       the early flop's offset.
     - serious
     - Zero-mean +-1/2 dither while LMS trains near an integer; the code-limit failure counts
       only cycles where the regressor toggled.
     - Not yet. LMS is not built; the logic bench case at 8 + 2^-16 is pending.
   * - R6
     - Duty-based offset capture cannot see path skew between the two monitor flops.
     - serious
     - Exchange the flops and average, take flop offsets from the I/IB and Q/QB duty pairs, and
       read the sign from a skew_en count.
     - Not yet. The monitor is not built; monitor_skew is pending.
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
     - Partly. The loop deck loads the four phases equally. The divider bench rows iq_spacing
       and duty are pending until that bench is built.
   * - R9
     - A realistic ring at 3 mW gives about 5.2 ps, over the 5 ps jitter limit.
     - moderate
     - VCO budget raised to 10 mW with large-area starving devices; loop budget 15 mW of 32.
     - Partly. loop_power is measured on transistors at typical; the jitter row is pending
       until the model is built.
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
     - Not yet. LMS is not built; the rule stands in the logic's description and the case is
       pending.
   * - S3
     - The overlap of I and QB ends at QB falling, so a duty error on QB reads as I/Q skew that
       offset capture cannot remove.
     - serious
     - Compute the delay as count(I, VDD) - count(I, Q), averaged over exchanged flops, which
       measures I rising to Q rising, and give the model independent edge errors on all four
       phases.
     - Not yet. The monitor is not built; the rule stands in its description and the case is
       pending.
