# daedal-quad datasheet

daedal-quad is a fractional-N charge-pump PLL with a ring oscillator on ASAP7 low-threshold
devices at 0.7 V. From a 250 MHz reference it makes quadrature clocks I, Q, IB and QB at 1.6 to
2.4 GHz (ratios 6.4 to 9.6) for a memory PHY. A first-order accumulator dithers the divider's
modulus, and a DTC on the feedback edge delays each edge by the accumulator's residue times one I
period, so the phase detector sees no fractional ramp. The logic calibrates the loop from reset
and learns the DTC's gain by LMS. Every analog block is on transistors, and a phase-domain model
fed by block simulations at each corner gives the loop's bandwidth, margin, jitter and spurs,
and runs the logic's cold start. The stochastic monitor of duty and I/Q skew has its front end on
transistors, and its controller and sampling model are not yet built.

## Operation

The reference enters through a 50 Ohm source into two inverters and clocks a tri-state PFD built
from two kit flip-flops whose reset passes through a pmos-loaded delay stage (40 to 60 ps at every
corner and crossing). A third kit flip-flop gives the early flag for the LMS: it samples ref, taken
through a delay of 32 codes of about 1 ps, at fb taken through a copy of that delay held at code
24, so the logic's early trim moves the lag at which early turns to 1. The PFD drives a
current-steering charge pump whose dummy branch is held at vctrl by a unity-gain amplifier and
whose up sources a replica amplifier matches to the dn sources. The pump's sources run at 240 nm
in one-fin instances, so that threshold mismatch averages, and it feeds a second-order passive
filter. While the logic forces vctrl, a two-stage follower from the selected ladder tap drives the
filter's integrating node through 250 Ohm with the pump off, and it draws no current otherwise. The VCO is a
four-stage pseudo-differential ring with five bits of switched-capacitor bands on all eight ring
nodes and light current starving from vctrl. It starts from a held differential rest state, and a
watchdog rests and restarts a ring that has latched with each p node equal to its n node. A master-slave divide-by-2 gives the four phases,
each of which drives a three-stage buffer into the PHY's 50 fF. I also clocks the MMD, an
extended-range chain of three 2/3 cells whose modulus is registered on its own output, and Q, IB
and QB each drive a copy of its clock input. The MMD's output div passes through the DTC to become
fb.

The accumulator and the LMS are clocked by the DTC's last output, the feedback edge taken after
the final tap of the DTC's coarse chain. On each edge the accumulator loads the DTC code for the
residue it holds, then adds the fraction, and its carry sets the next modulus. The MMD registers
that modulus at its next output edge, so the code at every feedback edge comes from the same update
whose carry set the modulus of the cycle that edge ends. The code only changes while every tap
holds one level, so the DTC cannot put out a second edge.

| Loop parameter | Value |
|---|---|
| Reference | 250 MHz |
| Ratio | 6.4 to 9.6 (moduli 6 to 10, 16-bit fraction) |
| I_cp | 8.73 uA x 1.155^code at 0.7 V and nominal R, code 0 to 7, scaled by VDD/0.7 over the resistor spread |
| R, C1, C2 | 4 kOhm, 90 pF, 4.5 pF |
| Control window | 0.2 V to VDD - 0.2 V |
| Crossover, set by the I_cp trim from the measured k_f | 1.7 MHz |
| PFD reset pulse | 40 to 60 ps |
| Lock window (in_window) | about 50 ps |

## Start-up sequence

After reset the logic idles until the run bit is written. A cold start then steps through the
states below, each guarded by its own time-out, and raises cal_fail with a cause code when one
expires. Loss of lock (4 misses in 16 cycles) restarts from the band search. The times are those of
the logic bench's cold starts around the plant at each corner (model). Before each count on a
forced tap the sequencer waits force_time, since vctrl reaches the tap through the force path, the
follower and 250 Ohm into C1 and on through R to C2, with a slow time constant of 27.1, 40.5 and
17.2 ns at tt, ss and ff (model bench's force path deck on commit 110a291, schematic). The k_f
counts run on the outer taps, so the coverage test's last count leaves the first of them forced. A
calibration that fails is judged within 12 us when no band reaches the channel and within 55 us
when neither band acquires.

| Step | What the logic does | Time |
|---|---|---|
| bias settle | bias_en high, 125 reference cycles | 0.5 us |
| band search | vctrl forced to mid-window and left force_time (100 cycles, 0.4 us) to settle, then five binary steps of 128-cycle div counts and the other neighbour | about 4.3 us |
| coverage | force_time and a 128-cycle count on the low tap, then on the high tap; the band is kept only if the vctrl that reaches the channel lies within half_window of mid, and otherwise the neighbour is tried the same way | about 1.8 us a band |
| pump trim | a 1536-cycle count on the tap left forced, force_time and a count on the other tap; the secant scaled by the design curve's slope over secant at the lock point gives k_f, and the code follows clamp(round(c0 + log_1.155(k0 / k_f))) | about 12.7 us |
| acquire and settle | force released, div count within one of its target, 256 cycles of settling | about 1.6 us |
| LMS | gear-shifted sign LMS of the gain and the coarse step on block covariances, with the early-flop trim; skipped on an integer channel | up to about 12 us |
| lock detect | 256 consecutive cycles in the window | 1 us |
| total | from the run bit to lock | 22.2 to 38.3 us against 40 us (run S, model) |

A preset start (control bit 1 with run) skips the bias settle, band search and trim, drives the
band and pump code from their preset registers, and closes the loop at once with the accumulator
running and LMS training from its presets. It serves bring-up and the closed-loop benches.

| cal_fail cause | Meaning |
|---|---|
| 1 | no band reaches the channel |
| 2 | no acquisition within the acquire time-out on either neighbour band |
| 3 | LMS at a code limit for 4096 informative cycles |
| 4 | LMS not settled within its time-out |
| 5 | no lock within the lock time-out after LMS settled |

## Register map

The register port (addr[4:0], wdata[15:0], we, rdata[15:0]) is clocked by ref. Timers count
reference cycles. Write the channel while run is 0.

| Address | Name | Bits | Reset | Function |
|---|---|---|---|---|
| 0 | control | [0] run, [1] hold presets | 0 | run starts a cold start, or a preset start with hold; 0 returns to idle and clears cal_fail |
| 1 | channel | [3:0] | 8 | integer part of the ratio |
| 2 | fraction | [15:0] | 0 | fraction in 2^-16 |
| 3 | gain preset | [9:0] | 336 | DTC gain in fine codes a period |
| 4 | coarse-step preset | [5:0] | 33 | coarse step in fine codes |
| 5 | pump preset | [2:0] | 4 | pump code until the trim |
| 6 | early-trim preset | [4:0] | 16 | early-flop trim at start |
| 7 | icp_c0 | [2:0] | 3 | c0 of the pump trim relation |
| 8 | icp_k0 | [15:0] | 3213 | k0 of the relation in 1/V with 12 fractional bits (0.7845) |
| 9 | half window | [7:0] | 130 | allowed vctrl offset from mid-window, in mV |
| 10 | bias time | [15:0] | 125 | bias settle |
| 11 | acquire time | [15:0] | 2000 | acquisition time-out for each band |
| 12 | LMS time | [15:0] | 5000 | LMS time-out |
| 13 | lock time | [15:0] | 1000 | lock time-out after LMS settles |
| 14 | LMS rates | [3:0] coarse shift, [7:4] fine shift | 11, 4 | gain step a block is 2^shift/256 codes |
| 15 | LMS gear | [3:0] settle reversals, [7:4] block log2 | 4, 5 | reversals at the fine step before settled, 32-cycle blocks |
| 16 | settle time | [15:0] | 256 | wait after acquisition before LMS |
| 17 | band preset | [4:0] | 16 | band for a preset start |
| 18 | force time | [15:0] | 100 | wait after each change of the forced tap, about ten of the force path's slow time constants at ss |
| 19 | shape | [7:0] | 41 | the design tuning curve's cubic term against its linear one, in 1/1024 |
| 20 | tilt | [7:0] | -12 | the design curve's quadratic term against its linear one, in 1/1024, signed |
| 24 | status (read) | [3:0] state, [4] lock, [5] cal_fail, [8:6] cause, [9] fine gear, [10] LMS settled | | |
| 25 | band status (read) | [4:0] band, [10:8] pump code | | |
| 26 | gain status (read) | [9:0] gain | | passes two flops from the last domain and can be torn while LMS moves it |
| 27 | coarse status (read) | [5:0] coarse step, [12:8] early trim | | |
| 28, 29 | k_f counts (read) | [11:0] | | div counts over 1536 cycles on the low and high taps |

The pump trim relation's reset values match the pump's design relation
code = round(3.5 + log_1.155(0.730 / k_f)). The trim takes the slope at the lock point u, in tap
spacings from mid, as the secant between the two counts times (1 - 3 rho u^2 + 2 tau u) / (1 - rho),
with rho = shape / 1024 and tau = tilt / 1024. The reset values keep the worst k_f read over every
channel at tt, ss and ff smallest. Each corner's own curve runs from 42 to 74 in shape and from -9
to -80 in tilt. The logic reads k_f over taps that are VDD/14 apart
and takes them as 100 mV, so at 0.665 V it reads k_f 5% low, a third of a trim step, which the
pump's current, a supply fraction over a resistor, cancels in the loop gain.

## Blocks and ports

Every block is one subcircuit in circuits/ with VDD and VSS last and a parameter sigvt (threshold
mismatch sigma, 0 by default) that reaches every device's delvtrand.

| Block | Ports besides VDD VSS | Notes |
|---|---|---|
| bias | en ibp_cp ibn_vco ibn_dtc ibn_smp vmid vlo vhi | constant-gm core; ibp_cp sources vmid / (17.5 kOhm x rscale), 20 uA at tt; vmid = VDD/2, vlo and vhi about VDD/14 either side from a 2.8 kOhm ladder, 0.69 kOhm at each tap |
| pfd | ref fb rst_n up dn early in_window trim4 .. trim0 | two DFFASRHQNx1 with a NAND reset through a pmos-loaded delay; early samples ref through the trimmed delay at fb through a copy held at code 24, and is 1 when fb lags by more than the threshold of the code on trim4..trim0; in_window is 1 after a comparison under about 50 ps |
| cp | up dn icp0 icp1 icp2 ibp vctrl integ force0 force1 vmid vlo vhi | force 01, 10, 11 turn the pump off and drive integ from vlo, vmid or vhi through a two-stage follower and 250 Ohm; the follower is unpowered while force is 00 |
| loop_filter | vctrl integ | C2 on vctrl, R from vctrl to integ, C1 on integ |
| vco | vctrl band0 .. band4 en ck ckb | band 0 fastest. en low rests the ring with ck high, and a rising en lets go of the rest state's holds before the crossing stages open. A watchdog rests the ring for about 0.4 ns when p0 has equalled n0 for about 0.3 ns. ck and ckb come from p0 and n0 through capacitors into inverters biased at the mean of their own outputs. At the top level en is pll_logic's bias_en through the logic's output cell and an inverter of a kit INVx13's size (13 fingers of 3 fins a side), a 15 to 21 ps edge (20 to 80%) at ff, tt and ss (the startup deck by hand on commit c70617e, schematic). Tied to VDD instead, en lets the ring start from the supply's ramp |
| div2 | ck ckb rst_n i q ib qb | rst_n low gives I low and Q low. At the top level rst_n is the chip's reset that pll_logic takes, through one inverter from its complement, so the divider leaves reset with the logic while the ring still rests. The benches release it 0.3 ns into a run |
| buffer | a y | three inverters, so the buffer of ib drives the PHY's I, of qb its Q, of i its IB and of q its QB |
| mmd | clk m0 m1 m2 m3 rst_n div | modulus m3..m0 sampled at div rising. rst_n is driven as div2's |
| dtc | in c0 .. c9 out last | c9..c6 coarse tap, c5..c0 fine load; the rising edge of in runs the coarse chain and its falling edge returns every stage at once through a reset line; last rises after the later of the final coarse tap and out, four loaded stages on, so that it trails every code's output by more than the PFD's fb-to-early delay; out carries 1 fF for its route to the PFD and one 1-fin gate of last's NAND |
| clock_dummy | in | a copy of the MMD's clock input on Q, IB and QB |
| monitor_fe | i q ib qb sel1_2 .. sel1_0 sel2_2 .. sel2_0 skew_en trim2 .. trim0 en ibn_smp smp hit | the monitor front end, described below; in the loop decks en, the selects, skew_en and trim are held low |

The logic is one top, pll_logic, in rtl/.

| Port | Direction | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | reference after the pad |
| div | in | 1 | MMD output, clocks the band counter |
| last | in | 1 | DTC last output, clocks the accumulator and LMS |
| rst_n | in | 1 | asynchronous reset |
| early, in_window | in | 1, 1 | from the PFD; early is read at last, in_window is synchronised to ref |
| addr, wdata, we, rdata | in, in, in, out | 5, 16, 1, 16 | register port |
| bias_en | out | 1 | bias enable |
| band | out | 5 | VCO band |
| icp | out | 3 | pump trim code |
| force_mode | out | 2 | 0 off, 1 lo, 2 mid, 3 hi |
| modulus | out | 4 | MMD modulus, from the accumulator on last |
| code | out | 10 | DTC code, from the accumulator on last |
| early_trim | out | 5 | early-flop delay trim, to the PFD's trim4..trim0 |
| lock, cal_fail | out | 1, 1 | lock flag and calibration failure |

| Module | Clock | Function |
|---|---|---|
| regs | ref | register port and status |
| sequencer | ref | the start-up steps, time-outs and cal_fail causes |
| band_search | div, ref | counter clocked by div in a window synchronised from ref, read after a synchronised done |
| icp_trim | ref | pump code from the two k_f counts |
| frac_accum | last | 16-bit accumulator, modulus, code from q - D with the near-integer dither of +-1/4 |
| dtc_lms | last | gain, coarse step and early trim on block covariances, gear-shifted |
| lock_detect | ref | lock after 256 in-window cycles, loss after 4 misses in 16 |
| synchroniser | any | two-flop synchroniser |

Both closed-loop decks run pll_logic through d_cosim from its preset start with LMS acting. The
bench wrappers (benches/loop_top.sv and benches/behavioural/settle_top.sv) hold only the reset
glue and the preset register writes, and every logic output reaches the analog blocks through
one transistor inverter of its output cell, the early trim included.

## Results

Run S is the `signoff run` that `.ci/run` made on a clean clone of commit 1fdf460 with an empty
HOME on six cores (taskset -c 2-7), which gives every figure below but those whose run column
names another. Run V of commit 0226dec, whose divider deck finds its operating point by source
stepping and reads its edges from 0.5 ns, printed every figure as run S did but the divider
bench's, which the table takes from run V.
Schematic figures come from ngspice on the hand-written netlists, and model figures from the
phase-domain model fed by schematic block runs at the same corner. No layout is drawn.

| Figure | tt | ss | ff | Limit | Smallest margin | Run |
|---|---|---|---|---|---|---|
| Lowest I/Q output in the window (GHz) | 0.903 | 0.567 | 1.356 | at most 1.6 | 0.244 (ff) | S, schematic |
| Highest I/Q output in the window (GHz) | 3.306 | 2.642 | 3.711 | at least 2.4 | 0.242 (ss) | S, schematic |
| Smallest adjacent band overlap (%) | 54.4 | 32.0 | 71.7 | at least 25 | 7.0 (ss) | S, schematic |
| I/Q spacing error at the PHY pins at 2.4 GHz, worst of 8 seeds (ps) | 1.56 | 2.28 | 1.18 | at most 3 | 0.72 (ss) | V, divider bench, schematic |
| PHY duty at 2.4 GHz, lowest and highest of 8 seeds (%) | 49.64, 50.40 | 49.49, 50.60 | 49.68, 50.23 | 48 to 52 | 1.40 (ss, high) | V, divider bench, schematic |
| DTC range (ps) | 990.8 | 1368.4 | 783.0 | at least 700 | 83.0 (ff) | S, schematic |
| DTC last over the output plus fb to early, codes 0 and 1023 (ps) | 42.9 | 60.6 | 34.2 | at least 0 (project row) | 34.2 (ff) | S, dtc bench, schematic |
| The same with wire loads doubled (ps) | 51.6 | 72.7 | 40.5 | at least 0 (project row) | 40.5 (ff) | S, dtc bench, schematic |
| div high at modulus 7 and 2.0 GHz, less last at the largest code sent there (ps) | 968.3 | 626.7 | 1135.6 | at least 0 (project row) | 626.7 (ss) | S, dtc bench, schematic |
| DTC range, wire loads doubled (ps) | 1083.5 | 1497.8 | 850.4 | at least 700 | 150.4 (ff) | S, schematic |
| Starting phase error (ps) | 70.3 | 70.3 | 70.3 | at least 50 | 20.3 (ss) | S, settling run, schematic |
| Phase error, last ten of 50 cycles (ps) | 3.17 | 4.63 | 8.95 | at most 20 | 11.0 (ff) | S, settling run, schematic |
| Model against transistors (% of the step) | 1.24 | 4.04 | 4.29 | at most 20 | 15.7 (ff) | S, settling run against the model |
| Count against the moduli sent | 0 | 0 | 0 | at most 0 | 0 | S, locked run, schematic |
| Divider periods off their modulus | 0 | 0 | 0 | at most 0 | 0 | S, locked run, schematic |
| Correction of lag and lead | 1 | 1 | 1 | at least 1 | 0 | S, locked run, schematic |
| Lag charge, measured and expected (fC) | 2.62, 2.62 | 2.67, 2.64 | 3.70, 3.48 | within 25% | 18.4 points (ff) | S, locked run, schematic |
| Lead charge, measured and expected (fC) | -2.87, -2.84 | -3.18, -3.10 | -3.87, -3.85 | within 25% | 22.6 points (ss) | S, locked run, schematic |
| Drift before the first comparison (ps a cycle) | 0.074 | -0.097 | 0.073 | under 0.5 | 0.40 (ss) | S, locked run, schematic |
| Loop power at 2.4 GHz, monitor off (mW) | 8.46 | 5.31 | 12.73 | at most 32 at tt | 23.5 (tt) | S, locked run, schematic |
| Bandwidth on 6.4, 8.0, 9.6 and the fallback channel at the pump code the cold start chose (MHz) | 2.64, 2.40, 2.62, 2.24 | 2.48, 2.49, 2.52, 2.62 | 2.84, 2.56, 2.77, 2.46 | 1.625 to 3.375 | 0.54 (ff on 6.4) | S, model |
| Phase margin on the same channels at the same codes (degrees) | 65.2, 64.9, 65.2, 64.5 | 65.1, 65.1, 65.0, 64.9 | 62.8, 61.7, 62.5, 61.1 | at least 50 | 11.1 (ff, fallback) | S, model |
| Jitter at 2.4 GHz on 9.6 (ps rms) | 1.38 | 1.49 | 0.99 | at most 5 | 3.51 (ss) | S, model, an estimate from .noise and ISF sensitivities |
| Worst fractional spur (dBc) | -46.1 | -41.9 | -51.5 | stretch, at most -35 | 6.9 (ss) | S, model |
| Lock time, slowest of six cold starts (us) | 28.1 | 38.3 | 30.3 | at most 40 | 1.7 (ss) | S, model |
| k_f read at the worst window phase against the slope at the lock point, worst of six cold starts (%) | 5.18 | 4.04 | 6.34 | at most 5 (project row) | missed by 0.18 (tt) and 1.34 (ff) | S, model |
| Force wait over the force path's slow time constant | 14.78 | 9.89 | 23.27 | at least 4 (project row) | 5.89 (ss) | S, model bench, schematic force path |

The lock time runs from reset to lock detect with LMS converged, through the logic's own
sequence in Icarus around the model's plant, from the one reset preset. The cold starts run on
6.4, 6 + 65535/65536, 8.0, 8 + 2^-16 and 9.6, and on a fallback channel midway between 8.0's band
and its neighbour (8.067 at tt, 7.924 at ss and 8.038 at ff), where half_window is written to 0 mV
until the sequencer turns to its second band, so that the first band fails the coverage test. No
channel of the plan misses a fixed window on its first band at these corners. On 6 +
65535/65536 every second dithered edge takes one of the DTC's largest codes. The plant's bands
follow the transistor oscillator's curve at the corner, one shape fitted to the runs of the cold
starts' bands and scaled to each band's own runs. The plant carries the worst of the pump's static
offsets over three mismatch seeds, taken with fb through the DTC at code 16 (-0.32 to +3.79 ps at
tt, -1.92 to +3.92 ps at ss and -0.08 to +3.12 ps at ff in run S), takes the early flop's threshold as zero
at the trim's reset preset, drives a forced vctrl through the follower's fitted resistance into
the fitted filter's integrating node, puts last at the later of the measured code-0 last and the
code's output plus the measured trail, and readies early the measured fb-to-early delay after fb.
All eighteen cold starts lock, in 22.25 to 28.11 us at tt, 22.26 to 38.28 us at ss and 22.25 to
30.31 us at ff, and the fallback takes its second band at every corner, in 28.11, 27.86 and 29.14
us (run S). The two k_f counts of 1536 cycles take 12.7 us of each.

kf_read compares the k_f that the logic's two counts read, at the worst phase of the count window
against div, with the plant's slope at the lock point. It reads within 1.05 to 5.18% at tt, 1.30
to 4.04% at ss and 3.46 to 6.34% at ff (run S), and misses its 5% at tt on the fallback channel
and at ff on 6.4, on 6 + 65535/65536 and on the fallback channel. Over every channel of the plan
in steps of 0.01 the reset shape and tilt read at worst 6.30, 9.83 and 7.58% off. The ff curve
bends more than the design curve of the reset registers, whose fit at ff would be 72 and -77
against 41 and -12. In run Q, before the VCO's output stages were resized for the divider, the
worst at tt was 4.47%. The two counts differ by 98 to 123 edges,
so one edge is about 1% of the read. The cold starts chose pump code 4, 4 and 4 on 6.4, 8.0 and 9.6
at tt, where code 3, 4 and 3 lie nearest the design crossover, 5, 5 and 5 at ss against 6, 5 and
5, and 4, 4 and 4 at ff against 4, 4 and 3, and bandwidth and phase margin are judged at the codes
chosen. The fallback channel at ss chose code 7, the top of the trim, for its local k_f of 0.524
per V on band 3.

At ss the settling run's error repeated a five-cycle pattern of up to 4.7 ps against the model,
whose step response carries no fractional residue, while the DTC's coarse step at ss was 24.80
fine steps, which the preset rounds to 25 (design notes, loop deck). With the varactor loads the
ss coarse step is 25.00 fine steps, and the ss step error is 4.04% in run S and 4.16% in run Q,
against 6.68% in run M, 12.70% in run J and 11.16% on commit 01ee126. At tt the coarse step is 32.15 fine steps, and
the DTC residue after LMS in the jitter table rose from 0.11 ps in run M to 0.58 ps, while at ss
it fell from 0.95 to 0.23 ps. The DTC noise rose when the edge-noise decks came to read each
net's conductance with its own source alone (design notes, noise).

The settling run of CI ends at cycle 50, just past the first zero crossing. `make long-settle`
(benches/long_settle.py) runs the same deck over 120 reference cycles at tt and ss, past the
undershoot, and compares it with the model over the whole run. It ran outside CI on commit
aa23e25, whose circuits and loop bench are those of run J, and at ss again on commit 01ee126,
with the pump offset taken with fb through the DTC (schematic and model).

| 120-cycle settling run | tt, aa23e25 | ss, aa23e25 | ss, 01ee126 |
|---|---|---|---|
| Model against transistors over the whole run (% of the step) | 3.86 | 12.70 | 11.16 |
| Undershoot on transistors, and its cycle (ps) | -12.4, 85 | -12.1, 83 | -11.84, 78 |
| Undershoot of the model from the same start (ps) | -10.3 | -6.0 | -9.21 |
| Mean of transistors less model from cycle 35 on (ps) | | -4.9 | 0.00 |
| Analysis time with the held run (s) | 3535 | 3296 | 2961.7 |

With the offset taken at the loop's own feedback edge the ss transistors sit on the model from
cycle 35 on, and the undershoots differ by 2.6 ps. The step error still comes from the first 30
cycles, where the DTC's residue before LMS has learned the coarse step, up to 4.63 ps off with the
preset gain of 133 and coarse step of 25, gives 5.98% in the event model, and a further 3 to 4 ps
below the model over cycles 10 to 30 is not explained (design notes, loop deck).

| Jitter by source at 2.4 GHz, 10 kHz to 100 MHz (ps rms) | tt | ss | ff |
|---|---|---|---|
| VCO | 0.71 | 0.96 | 0.53 |
| charge pump | 0.23 | 0.25 | 0.20 |
| filter resistor | 0.98 | 1.00 | 0.79 |
| reference path | 0.010 | 0.014 | 0.009 |
| DTC noise | 0.25 | 0.44 | 0.19 |
| DTC residue after LMS (deterministic, from the spur model) | 0.58 | 0.23 | 0.06 |
| total | 1.38 | 1.49 | 0.99 |

The jitter figures are estimates from .noise at the ring's bias points and the impulse
sensitivity from 24 charge kicks on four ring sites in one transient, with BSIM-CMG default noise
parameters, since the kit's model cards carry none (run S). Each ring device's flicker is weighted
by the impulse sensitivity and the devices are summed in power, and the pump's flicker takes the
square of its share of the cycle (design notes, noise). The divide-by-2, MMD and output
buffers are not in the estimate, and the DTC's mux pass gates are left out.

| Block figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Pump current over codes 0 to 7 at mid-window (uA) | 8.78 to 23.72 | | | pump.trim_currents on commit ac549e1, schematic |
| Pump code the cold start chose on 6.4, 8.0, 9.6 | 4, 4, 4 | 5, 5, 5 | 4, 4, 4 | S, model bench, the logic in Icarus around the plant |
| Local k_f at 2.4 GHz (1/V) | 0.772 | 0.669 | 0.729 | S, model bench, schematic |
| Force path, source resistance and slow time constant (Ohm, ns) | 261.7, 27.1 | 328.8, 40.5 | 207.3, 17.2 | S, model bench, bias, pump and filter stepped from mid to each tap, schematic |
| Pump static offset, no mismatch, fb through the DTC at code 16 (ps) | 0.36 | 0.40 | 0.41 | | | S, loop bench presets, schematic |
| Pump static offset over the model bench's seeds 1 to 3, fb through the DTC (ps) | -0.32 to +3.79 | -1.92 to +3.92 | -0.08 to +3.12 | | | S, model bench, schematic |
| Pump static offset over seeds 1 to 8, fb from a 2-fin driver (ps) | -2.19 to 7.68 | -1.31 to 9.15 | -2.63 to 6.28 | pump.static_offsets on commit ac549e1, before the PFD's early trim moved the seeded draws, schematic |
| Up current within 1% of dn after a trim step 0 to 7, 7 to 0 (ns) | 2.3, 3.8 | 7.0, 7.2 | 1.0, 2.3 | pump.code_steps on commit ac549e1, schematic |
| PFD reset pulse (ps) | 46.04 | 59.70 | 40.55 | pump.reset_pulse on commit eddb94b, schematic (46.08, 59.69, 40.58 on the PFD of commit 40f3f1b, without the trim) |
| Early threshold at the reset preset, code 16 (ps) | +0.39 | +5.00 | -2.01 | early_trim on commit eddb94b, schematic |
| Early threshold at codes 0 and 31 (ps) | -14.68, +14.81 | -10.58, +19.68 | -18.22, +13.23 | early_trim on commit eddb94b, schematic |
| Early trim step, mean, smallest and largest (ps) | 0.95, 0.62, 1.04 | 0.98, 0.83, 1.03 | 1.01, 0.78, 1.12 | early_trim on commit eddb94b, schematic |
| Early threshold at code 16 over seeds 1 to 8, 10 mV sigma on the PFD's own devices (ps) | -1.30 to +4.14 | | | early_trim seeded search on commit eddb94b, schematic |
| fb to early at code 16, the slower of a 30 ps lag and lead (ps) | 100.8 | 128.9 | 86.1 | | | S, dtc bench, schematic |
| DTC fine and coarse step (ps) | 1.82, 58.4 | 3.12, 78.1 | 1.11, 47.5 | | | S, schematic |
| DTC last after the input's rise at codes 0 and 1023 (ps) | 1033.6, 1318.5 | 1376.9, 1854.3 | 844.5, 1024.9 | | | S, dtc bench, schematic |
| DTC out's fall after the input's fall (ps) | 275.9 | 369.1 | 186.0 | | | S, dtc bench, schematic |
| div high time at modulus 7 and (8 + 1/64) x 250 MHz (ps) | 2001.9 | 2003.6 | 2000.8 | | | S, dtc bench, schematic |
| DTC INL, coarse taps and fine codes (ps) | 0.34, 0.18 | 0.45, 0.24 | 0.31, 0.40 | make dtc-linearity, DTC of commit 69219b3, schematic |
| DTC supply power over the 80-code sweep (uW) | 72.5 | 76.1 | 76.9 | make dtc-linearity, DTC of commit 69219b3, schematic |
| MMD clock to div rise, wire loads on every net (ps) | 36.8 | 49.0 | 29.8 | | | S, schematic |
| Loaded VCO at band 0, top of the window (GHz) | 6.613 | 5.284 | 7.424 | S, schematic |

The early flag's threshold is the lag of fb behind ref, at the PFD's pins, beyond which early reads
1. The early_trim bench (`python -m benches early_trim`) finds it for every code by bisection, ten
halvings of a -32 to +32 ps bracket with every code's comparison of a round in one deck, and reads
early after a lone fb pulse has cleared it. Its 2 ps time step reads a threshold within about 0.35 ps
of a 1 ps run. The threshold rises with the code at every corner, by
0.62 ps or more a code, and the range holds the pump's locked offsets of -6 to +9.2 ps (without
mismatch, and with the 240 nm pump's mismatch) with 4.0 ps to spare at ff's top end and 4.6 ps at
ss's bottom end. In the model the threshold is early_offset + early_trim x early_trim_step, with
early_offset the threshold at code 0.

## Oscillator start-up

en low shuts the ring's two crossing stages and holds p0 high and n0 low. A rising en passes a
chain of four stages that lets go of the n0 hold, then the p0 hold, then opens the crossing
stages' pmos and then nmos halves, so that no crossing half ever opens against a hold and the
ring leaves its rest state differentially. A supply ramp with en already high passes no such
sequence, and the ring can then come up in its common-mode latch, in which each p node equals its
n node. A watchdog sees that state through a NOR and a NAND of p0 and n0, each of which reads two
inputs at mid-rail as unequal, charges a 10 fF node while both are low or both are high, and past
the upper threshold of a Schmitt trigger holds the chain's input low until the node, drained by
50 kOhm, falls to the lower threshold, about 0.4 ns. The ring then starts from its rest state. A
running ring holds the node under 1 mV on band 0 at the top of the window and on band 31 at its
bottom.

The startup bench (`python -m benches startup`, deck benches/decks/startup.sp) enables the
oscillator from rest with no initial condition, driving the divide-by-2 and a copy of the MMD's
clock input on each phase, with 10 mV of threshold mismatch on every device, the ring's core
included, over seeds 1 to 8. Each seed runs on band 0 at the top of the control window and at the
loop bench's 2.4 GHz point, once with en rising at 0.2 ns through an inverter of a kit INVx13's
size (13 fingers of 3 fins a side) and once with en tied high while the supply ramps from zero
over 1 ns. A run counts as stopped when ck rises fewer than three times, or swings less than half
the supply, in the last 0.8 ns of a run that lasts 2.2 ns after en rises or the ramp ends.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Runs stopped, of 32 | 0 | 0 | 0 | at most 0 (project row vco_startup) |
| Runs that the watchdog rested and restarted | 0 | 0 | 2 | |
| Band and vctrl at 2.4 GHz (V) | 4, 0.3466 | 0, 0.2900 | 10, 0.3607 | |
| Runs stopped with the oscillator of commit 28126a5 | 5 | 7 | 4 | |

The figures come from the bench by hand at each corner on the oscillator of commit c70617e
(schematic). The watchdog rested two runs at ff, the ramps at the 2.4 GHz point on seeds 4 and 7,
while p0 and n0 were both low during the ramp, and both run from about 1 ns. With the watchdog's
output tied high those two run too, and no ramp run at ff latched over seeds 9 to 40. A ring
started in the latch, each p node equal to its n node, stays there with the watchdog tied off,
and is rested and runs with it (a copy of the deck by hand). On the oscillator of commit e850229,
before the output stages were AC-coupled, the watchdog rested the ramp at ff's 2.4 GHz point on
seed 8, which stayed latched with the watchdog tied off. With en rising over 500 ps instead of
20 ps, all eight seeds start on band 0 at the top of the window at tt and ss (e850229).

## Divider and buffers

The VCO's ck and ckb come from p0 and n0 through 10 fF capacitors into the first output inverters,
whose inputs are biased through 10 kOhm from a 10 kOhm and 20 fF low-pass of their own outputs.
Each first stage therefore switches where its output spends half its time high, which about
halves the ck duty error that the ring's own threshold offsets set by making its two half periods
unequal. The divide-by-2's master follows ck and its slave ckb, so a ck duty error moves Q and QB
against I and IB, and at 4.8 GHz one per cent of ck duty is about 2 ps of I/Q spacing. Two 4-fin
holds put ck high and ckb low while the ring rests.

The divider bench drives the divide-by-2 from the transistor VCO, with the band and vctrl that the
loop bench's block measurements find for 2.4 GHz (ratio 9.6) and 1.6 GHz (ratio 6.4) at the
corner. Every phase carries a copy of the MMD's clock input (the full MMD on I doubles the run's
cost and moves no edge by 0.01 ps at tt), its own always-on tap inverter of the monitor front end
with the monitor off, and its buffer into the PHY's 50 fF. Threshold mismatch of 10 mV sigma is
set on every device of the VCO, its ring included, the divider, the taps, the clock-input copies
and the buffers. A seed whose I lands more than 1% off the channel runs once more with vctrl moved
by the local k_f, and must then land within 1%. Each of eight fixed seeds runs two I cycles from
1 ns, after the output stages' bias has learned the ring's offsets, and the figures are the worst
over the seeds. The spacing error is the largest of the four mean spacings (I to Q, Q to IB, IB to
QB and QB to I, rising edges at the PHY pins) less a quarter period, and the duty covers all four
PHY pins. With the wire loads doubled the bench runs the 2.4 GHz channel alone.

The figures below are from the divider bench by hand at each corner on this release (schematic),
with every wire load at its estimate and doubled (cwire = 3e-16 F) and both channels in each.

| Figure | tt | ss | ff | tt, wires doubled | ss, wires doubled | ff, wires doubled | Limit |
|---|---|---|---|---|---|---|---|
| I/Q spacing error at 2.4 GHz (ps) | 1.87 | 2.36 | 1.73 | 1.97 | 2.51 | 1.71 | at most 3 |
| Lowest PHY duty at 2.4 GHz (%) | 49.87 | 49.77 | 49.92 | 49.85 | 49.70 | 49.92 | at least 48 |
| Highest PHY duty at 2.4 GHz (%) | 50.81 | 51.02 | 50.71 | 50.81 | 51.01 | 50.71 | at most 52 |
| I/Q spacing error at 1.6 GHz (ps) | 2.44 | 2.73 | 2.36 | 2.46 | 2.91 | 2.36 | none |
| Lowest and highest PHY duty at 1.6 GHz (%) | 49.88, 50.64 | 49.83, 50.78 | 49.96, 50.63 | 49.87, 50.64 | 49.79, 50.77 | 49.95, 50.63 | none |
| Worst seed for spacing, lowest and highest duty at 2.4 GHz | 8, 8, 4 | 2, 8, 4 | 8, 8, 4 | 2, 8, 4 | 2, 8, 4 | 2, 8, 4 | |
| Seeds retuned at 2.4 and 1.6 GHz | 2, 2 | 2, 2 | 2, 2 | 2, 2 | 2, 2 | 2, 2 | |
| Band and vctrl at 2.4 GHz (V) | 4, 0.347 | 0, 0.290 | 10, 0.361 | 4, 0.348 | 0, 0.294 | 10, 0.362 | |
| Band and vctrl at 1.6 GHz (V) | 13, 0.342 | 6, 0.382 | 27, 0.380 | 13, 0.343 | 5, 0.288 | 27, 0.381 | |

The ring's share of the error grows with its stage delays, so the spacing error is larger at
1.6 GHz than at 2.4 GHz. Before the output stages were AC-coupled, the same bench read 3.33, 4.22
and 2.83 ps at tt, ss and ff and 4.33 ps at ss with wires doubled, over 3 ps at tt and ss. Over
seeds 1 to 16 at ss, each against the same seed with the VCO's devices nominal, the VCO's share of
the spacing error fell from 1.67 ps rms (3.14 ps at worst) to 0.82 ps rms (1.69 ps at worst), and
with the VCO nominal the divider and buffers alone reach 1.9 to 2.3 ps, which now sets the margin
(a copy of the deck by hand, schematic). Those sixteen seeds were used while the output stages
were chosen, and the bench's eight seeds were also run then.

## Every wire load doubled

No analog layout is drawn on ASAP7, so every wire load doubled from its estimate of 0.15 fF a net
to 0.3 fF stands in for the layout's parasitics. The table gives each figure at the estimate and
with the wires doubled, with the margin to its limit in brackets, from run V (commit 0226dec,
schematic), whose figures but the divider's equal run S's.

| Figure | tt | tt, doubled | ss | ss, doubled | ff | ff, doubled | Limit |
|---|---|---|---|---|---|---|---|
| I/Q spacing error at 2.4 GHz (ps) | 1.56 (1.44) | 1.77 (1.23) | 2.28 (0.72) | 2.56 (0.44) | 1.18 (1.82) | 1.27 (1.73) | at most 3 |
| Lowest PHY duty (%) | 49.64 (1.64) | 49.61 (1.61) | 49.49 (1.49) | 49.42 (1.42) | 49.68 (1.68) | 49.67 (1.67) | at least 48 |
| Highest PHY duty (%) | 50.40 (1.60) | 50.41 (1.59) | 50.60 (1.40) | 50.60 (1.40) | 50.23 (1.77) | 50.25 (1.75) | at most 52 |
| DTC range (ps) | 990.8 (290.8) | 1083.5 (383.5) | 1368.4 (668.4) | 1497.8 (797.8) | 783.0 (83.0) | 850.4 (150.4) | at least 700 |
| DTC last over the output plus fb to early (ps) | 42.9 (42.9) | 51.6 (51.6) | 60.6 (60.6) | 72.7 (72.7) | 34.2 (34.2) | 40.5 (40.5) | at least 0 |
| Lowest I/Q output in the window (GHz) | 0.903 (0.697) | 0.903 (0.697) | 0.567 (1.033) | 0.567 (1.033) | 1.356 (0.244) | 1.356 (0.244) | at most 1.6 |
| Highest I/Q output in the window (GHz) | 3.306 (0.906) | 3.299 (0.899) | 2.642 (0.242) | 2.634 (0.234) | 3.711 (1.311) | 3.705 (1.305) | at least 2.4 |
| Smallest adjacent band overlap (%) | 54.4 (29.4) | 54.7 (29.7) | 32.0 (7.0) | 32.5 (7.5) | 71.7 (46.7) | 72.0 (47.0) | at least 25 |

Doubling the wire loads costs the I/Q spacing 0.09 to 0.28 ps and the duty under 0.1 points.
The DTC's chain slows with the wires, so its range and its last margin grow. The oscillator's top
end falls by 5.8 to 7.7 MHz, about 0.2 to 0.3%, and at ss it stays 0.234 GHz above 2.4 GHz, a
margin of 9.8%. The bottom end moves by under 0.3 MHz, and the band overlap grows by 0.3 to 0.4
points.

## Monitor front end

monitor_fe reads two of the four phases, or a constant, with two sense flops clocked by a noisy
sampling ring, and gives their AND as hit. Each phase drives one always-on tap inverter of 2 pmos
and 2 nmos fins, so a phase sees the same load whichever phase the muxes select (review C5). The
four tap outputs feed both 6:1 muxes, each a tree of three 2-fin transmission gates, so every tap
sees the same load too (review R8). Each mux output drives a data inverter whose supply switches
open while its flop evaluates, so the inverter holds the level it had at the sampling edge. The
sense flop is a StrongARM comparator of the held data against a 100 kOhm divider at mid-supply,
followed by a NAND latch that keeps the decision for the whole sampler cycle, and hit is a NOR of
the two latches' complements. The cell has 124 devices, four more than the 120 aimed at, for the
held data inverters, without which a data edge 5 ps after the sampling edge still overturned the
comparator (design notes, monitor front end).

The sampler is a three-stage ring whose first stage, a NAND with en, charges its output ring0 from
a 1-fin pmos that mirrors about a tenth of ibn_smp through a 1 MOhm gate resistor. ring0 drives the
second stage through a second 1 MOhm gate resistor, and the third stage resets ring0 to VSS,
kicking the second stage's gate through 0.3 fF so that the reset lasts the gate resistor's time
constant. The timing load on ring0 is pmos varactors, whose inversion charge follows the starved
current over the corners, and trim2..trim0 switch in binary varactors of 12, 6 and 3 fins, so a
higher code is slower. A flop's sampling edge is the end of the reset, taken from the ring through
smp's buffer and a 1-fin and a 3-fin inverter; skew_en switches 1.5 fF onto flop B's first clock
inverter, and flop A carries the same load held off. With en low the ring rests with ring0 high,
both flops precharge with their data inverters following the muxes, and only the taps and the
muxes' first two levels switch.

| Port | Direction | Function |
|---|---|---|
| i, q, ib, qb | in | the divider's phases, each into its own tap |
| sel1_2..sel1_0, sel2_2..sel2_0 | in | select codes of mux 1 (flop A) and mux 2 (flop B) |
| skew_en | in | delays flop B's sampling edge by tau_d |
| trim2..trim0 | in | sampler trim, code 0 fastest |
| en | in | runs the sampler; low, the sampler and both flops are still |
| ibn_smp | in | the bias block's sampler current, about 16 uA at tt into a 4-fin diode |
| smp | out | sampler clock to the logic, high for most of each cycle, rising at each sampling edge |
| hit | out | flop A's decision AND flop B's; it changes shortly after smp rises (48 and 55 ps at ff in the bench's last placed run) and holds until the next rise |

The taps invert, and the data inverter inverts again, so a flop reads 1 while its selected phase is
high. A constant choice is named by what the flop then reads.

| sel_2 sel_1 sel_0 | Choice | Mux output | Flop reads 1 while |
|---|---|---|---|
| 000, 010 | 0 | VDD | never |
| 001, 011 | VDD | VSS | always |
| 100 | I | I inverted | I is high |
| 101 | IB | IB inverted | IB is high |
| 110 | Q | Q inverted | Q is high |
| 111 | QB | QB inverted | QB is high |

The monitor_fe bench (`python -m benches monitor_fe`, deck benches/decks/monitor_fe.sp) runs the
cell with the bias block, each phase driven from a pulse through an inverter and the divider's own
output inverter, smp and hit each into 1 fF. One run steps the trim through its eight codes and
times both flops' sampling edges, and skew_en rises with code 4. Two short runs then place one data
edge a sampling edge on each flop, 5 ps before or after it at the flop's input (the mux output) and
in both directions, the second run correcting each edge by the offset the first one reached; the
second run's sampling edges are compared with the first's. The figures below are from the bench
in run S (commit 1fdf460, schematic), but for its CPU, which `signoff sim` of the bench on commit
7348ee8 gave with every other figure equal to run S's.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Sampler at trim codes 0 to 7 (MHz) | 471.6, 385.1, 327.4, 285.0, 253.3, 227.4, 206.5, 189.1 | 388.8, 328.7, 285.9, 253.2, 228.2, 207.0, 189.7, 175.0 | 626.7, 498.1, 415.6, 357.2, 314.9, 280.7, 253.3, 230.9 | slowest at most 300, fastest at least 300 (project rows) |
| Wrong decisions of A, B and hit over the eight cases | 0 | 0 | 0 | 0 (project rows) |
| Sampling edges of the second placed run against the first (ps) | 0.22 | 0.05 | 0.02 | under 0.5, or the bench fails |
| Data edge at the flop input against its place (ps) | 0.17 | 0.14 | 0.01 | under 0.5, or the bench fails |
| B's sampling edge less A's with skew_en low (ps) | 0.036 | 0.053 | 0.028 | |
| tau_d, the delay skew_en adds to B (ps) | 14.81 | 24.09 | 8.88 | about 15 |
| CPU of the bench (s) | 61 | 68 | 75 | |

Without mismatch, flop A and flop B each read an input edge 2 ps before its sampling edge as the
new level and 2 ps after it as the old one, in both directions, and the flip of each direction
lies between -1.1 and +1.4 ps of the sampling edge at tt and ss (placed runs of the bench's deck
with edges from -3 to +2 ps, commit 7348ee8, schematic; not run at ff). The aperture and path
skew under mismatch are not yet characterised.

The loop's transistor deck carries one monitor_fe, off, on the four phases, with ibn_smp from the
bias block and 1 fF on smp and hit. With it, and with the divider's resized buffers and the
VCO's resized output stages, run S met every loop row at every corner (Results), with 8.458 mW of
loop power at tt. That power includes the off monitor's taps and first mux levels, which follow
the phases, and its 3.5 uA reference divider. The tt settling and locked runs took 793.6 and
796.3 s of analysis on six cores shared by the whole run.

The sampler's random jitter is not characterised. An estimate by hand at tt on code 3 (285 MHz, a
ramp of about 3 ns) gives 62 ps rms a cycle, from the starving gate resistor's thermal noise
(1.7 mV averaged over the ramp, at the starving device's gm/I of 11.5 per volt, 57 ps), the second
gate resistor's kT/C on about 0.55 fF at the ramp's 0.13 mV/ps (20 ps), and the starving device's
channel noise with gamma taken as 1 (14 ps). Flicker is left out. The operating point that gives
the starving device's 1.51 uA and gm was taken with the bias block at tt on commit 7348ee8's
sizes (schematic); the rest are hand figures.

## Crossings

Each block's shortest check was run once outside CI at the crossings of the specification's
ranges (`make crossings`), on the circuits of commit a9d0024 for the oscillator and DTC and of
commit b9f0e45 for the pump, and the startup bench on the oscillator of commit c70617e.

| Figure | ss, 0 C | ff, 105 C, 0.665 V | ss, passives 0.8 | ff, passives 1.2 | Limit |
|---|---|---|---|---|---|
| Lowest I/Q output (GHz) | 0.609 | 1.111 | 0.773 | 1.028 | at most 1.6 |
| Highest I/Q output (GHz) | 2.964 | 3.039 | 2.652 | 3.701 | at least 2.4 |
| DTC range (ps) | 1241 | 960 | 1319 | 823 | at least 700 |
| PFD reset pulse (ps) | 50.2 | 51.0 | 59.7 | 40.6 | 40 to 60 |
| Local k_f at 2.4 GHz (1/V), pump code | 0.649, 4 | 0.687, 4 | 0.583, 5 | 0.570, 5 | a code to spare either side |
| Start-up runs stopped, of 32, and runs the watchdog restarted | 0, 0 | 0, 1 | 0, 0 | 0, 2 | none stopped |

Every figure is inside its limit. The reset pulse has under 0.5 ps to spare at ss and at ff.

## Parts not yet built

The monitor's controller and sampling model and the logic's OpenROAD flow are not built, and
their rows stand in signoff/pending. The sense flops' offsets and aperture under mismatch, the
path skew between the flops and the sampler's jitter are to be characterised with the controller.
The monitor front end and the divider bench have not been run at the crossing corners.

## Plots

The plots are generated and committed with their generators (`make plots` remakes them).
doc/vco_tuning.png holds the tuning curves of all 32 bands at tt at three points of the window,
which `python -m benches.vco_plot` drew on commit 1fdf460 (schematic). doc/lock_transient.png
holds the phase error of run S's settling run at tt with the model's trajectory from the same
start over it (schematic and model). `python -m benches.plots` drew it from the settling record
that the loop bench writes into its run folder. doc/phase_noise.png holds the phase noise by
source at tt on 9.6 in run S, which `python -m benches.noise_plot` drew from the
noise record that the model bench writes into its run folder, an estimate from .noise and ISF
sensitivities with BSIM-CMG default noise parameters (model). Its total, 1.25 ps, is the random
part, to which the jitter row adds the DTC residue after LMS in power.
