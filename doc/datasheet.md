# daedal-quad datasheet

daedal-quad is a fractional-N charge-pump PLL with a ring oscillator on ASAP7 low-threshold
devices at 0.7 V. From a 250 MHz reference it makes quadrature clocks I, Q, IB and QB at 1.6 to
2.4 GHz (ratios 6.4 to 9.6) for a memory PHY. The divider's modulus is dithered by a first-order
accumulator, and a DTC on the feedback edge delays each edge by the accumulator's residue times
one I period, so the phase detector sees no fractional ramp. This release is a first cut: every
analog block of the loop is on transistors and the loop locks at typical with the accumulator
running, while the calibration logic, the monitor and the phase-domain model are still to come.

## Operation

The reference enters through a 50 Ohm source into two inverters and clocks a tri-state PFD built
from two kit flip-flops with a delayed NAND reset. The PFD drives a current-steering charge pump
whose dummy branch is held at vctrl by a unity-gain amplifier, and the pump feeds a second-order
passive filter. The VCO is a four-stage pseudo-differential ring with five bits of switched
capacitor bands on all eight ring nodes and light current starving from vctrl. A master-slave
divide-by-2 gives the four phases, each of which drives a three-stage buffer into the PHY's 50 fF.
I also clocks the MMD, an extended-range chain of three 2/3 cells whose modulus is registered on
its own output. The MMD's output div passes through the DTC to become fb.

The accumulator (frac_accum) is clocked by the DTC's last output, the feedback edge taken after
the final tap of the DTC's coarse chain. On each edge it loads the DTC code for the residue it
holds, then adds the fraction, and its carry sets the next modulus. The MMD registers that modulus
at its next output edge, so the DTC code at every feedback edge comes from the same update whose
carry set the modulus of the cycle that edge ends. Because the code only changes after the edge
has reached the last tap and while div is still high, every tap holds the same level when the
mux changes, and the DTC cannot put out a second edge.

| Loop parameter | Value |
|---|---|
| Reference | 250 MHz |
| Ratio | 6.4 to 9.6 (moduli 6 to 10, 16-bit fraction) |
| I_cp | 16 uA x 1.155^code, code 0 to 7 |
| R, C1, C2 | 4 kOhm, 90 pF, 4.5 pF |
| Control window | 0.2 V to VDD - 0.2 V |
| Crossover, set by the I_cp trim from the measured k_f | 1.7 MHz |
| PFD reset pulse | 40 to 60 ps |

## Blocks and ports

Every block is one subcircuit in circuits/ with VDD and VSS last and a parameter sigvt (threshold
mismatch sigma, 0 by default) that reaches every device's delvtrand.

| Block | Ports besides VDD VSS | Notes |
|---|---|---|
| bias | en ibp_cp ibn_vco ibn_dtc ibn_smp vmid vlo vhi | constant-gm core; ibp_cp sources vmid / (17.5 kOhm x rscale), 20 uA at tt; vmid = VDD/2, vlo and vhi about 48 mV either side |
| pfd | ref fb rst_n up dn early in_window | two DFFASRHQNx1 with a delayed NAND reset; early samples ref at fb; in_window is 1 after a comparison under about 50 ps |
| cp | up dn icp0 icp1 icp2 ibp vctrl force0 force1 vmid vlo vhi | force 01, 10, 11 tie vctrl to vlo, vmid, vhi with the pump off |
| loop_filter | vctrl | C2 on vctrl, R to the internal node integ, C1 on integ |
| vco | vctrl band0 .. band4 en ck ckb | band 0 fastest; en low rests the ring with ck high |
| div2 | ck ckb rst_n i q ib qb | rst_n low gives I low and Q low |
| buffer | a y | three inverters, so the buffer of ib drives the PHY's I, of qb its Q, of i its IB and of q its QB |
| mmd | clk m0 m1 m2 m3 rst_n div | modulus m3..m0 sampled at div rising; div high for N - 2 - m0 clocks |
| dtc | in c0 .. c9 out last | c9..c6 coarse tap, c5..c0 fine load; last is the edge after the final coarse tap |
| clock_dummy | in | a copy of the MMD's clock input on Q, IB and QB |
| monitor_stub | in | two off monitor mux legs on each phase, standing in for the monitor front end |

| Logic | Clock | Function |
|---|---|---|
| frac_accum | dtc last | 16-bit first-order accumulator, modulus, and DTC code from a preset gain and coarse step |

## Parts not yet built

The sequencer, band search, LMS, lock detection, register block and monitor are not built. Two
rules from the second review of the plan bind them.

The early flop that LMS reads has its own threshold, which can sit about 15 ps from the phase
that the pump locks to. Sign-sign LMS would then settle at a gain about 9% off on 9.6. The early
flop gets a trimmable delay ahead of it, set until early averages zero before and during LMS, and
the model's LMS carries the measured flop and pump offsets.

The monitor's overlap count of I and QB ends at QB falling, so a duty error on QB reads as I/Q
skew that offset capture cannot remove. The I-to-Q delay is computed as count(I, VDD) minus
count(I, Q), averaged over the two flop assignments, which measures I rising to Q rising. The
model gives each of the four phases its own edge errors.

## Results

RESULTS_TABLE

## Plots

The tuning curves of all 32 bands at tt (doc/vco_tuning.png) come from `benches.vco_plot`, and
the lock transient at tt (doc/lock_transient.png) from `benches.plots`, which runs the loop's
settling run. Both are schematic simulations.
