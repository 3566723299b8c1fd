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

The sign-off rows, from the `signoff run` that `.ci/run` made on clean clones of commits e6db944
and 098c1d4 (identical figures), at each corner on the schematic (no layout is drawn):

| Figure | tt | ss | ff | Limit | Row | Status | Run |
|---|---|---|---|---|---|---|---|
| Lowest I/Q output in the window (GHz) | 0.903 | 0.567 | 1.356 | at most 1.6 | output_low | met | vco bench, all 32 bands at both window ends |
| Highest I/Q output in the window (GHz) | 3.310 | 2.644 | 3.714 | at least 2.4 | output_high | met | vco bench |
| Smallest adjacent band overlap (%) | 53.9 | 32.0 | 71.6 | at least 25 | band_overlap | met | vco bench |
| DTC range, code 0 to 1023 (ps) | 1005 | 1377 | 796 | at least 700 | dtc_range | met | dtc bench |
| DTC range, wire loads doubled (ps) | 1087 | 1494 | 855 | at least 700 | dtc_range_wire2x | met | dtc bench at cwire 0.3 fF |
| Extra DTC edges on a code change after last | 0 | 0 | 0 | at most 0 | dtc_single_edge (project row) | met | dtc bench, hazard transient |
| Starting phase error (ps) | 120.0 | 119.8 | 119.4 | at least 50 | lock_start | met | loop bench, settling run |
| Phase error, last ten reference cycles (ps) | 2.49 | 6.04 | 4.90 | at most 20 | lock_typical, lock_corners | met | loop bench, settling run |
| I cycles over ten reference cycles less 96 | 0 | 0 | 0 | at most 0 | lock_count | met | loop bench, locked run |
| Sign of the net pump charge against a 40 ps lag | 1 | 1 | 1 | at least 1 | lock_correction | met | loop bench, locked run |
| Loop power at 2.4 GHz, monitor and logic excluded (mW) | 8.23 |  |  | at most 32 (tt) | loop_power | met | loop bench, locked run |

Block figures from the design checks, nominal (no mismatch), on the schematic. These runs are
not part of CI and gate nothing. Each names its script.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| VCO power at 4.8 GHz (mW) | 7.7 | | | benches/vco.py frequency, band 4, vctrl 0.35 V |
| k_f over the 32 bands (1/V) | 0.469 to 0.475 | 0.500 to 0.510 | 0.430 to 0.434 | vco bench, band ends |
| DTC fine step (ps) | 1.81 | 3.11 | 1.11 | dtc bench |
| DTC coarse step (ps) | 59.4 | 78.8 | 48.4 | dtc bench |
| DTC INL, coarse and fine (ps) | 0.34, 0.18 | 0.43, 0.25 | 0.29, 0.14 | dtc bench |
| DTC power at 250 MHz, code 1023 (uW) | 72.5 | 76.1 | 76.8 | dtc bench |
| I/Q spacing error at 2.4 GHz, nominal (ps) | 0.0006 | 0.002 | 0.0008 | benches/div2_check.py |
| Buffered duty at 2.4 GHz, nominal (%) | 49.99 | 49.49 | 50.15 | benches/div2_check.py |
| Power of div2 and of the four buffers (mW) | 0.014, 0.27 | 0.012, 0.29 | 0.017, 0.26 | benches/div2_check.py |
| MMD clock to div rise (ps) | 36.6 | 48.4 | 29.4 | benches/mmd_check.py |
| MMD power at 2.4 GHz (uW) | 11.4 | 10.0 | 13.8 | benches/mmd_check.py |
| PFD reset pulse (ps) | 52.8 to 56.5 | 48.5 to 51.8 | 41.2 to 44.7 | benches/pump.py pfd_check |
| I_cp at code 0, 3, 7 and vctrl 0.35 V (uA) | 16.4, 24.9, 44.6 | 13.0, 19.8, 35.2 | 21.6, 32.9, 58.8 | benches/pump.py cp_currents |
| Worst up/dn mismatch over the window (%) | 0.42 | 1.51 | 0.40 | benches/pump.py cp_currents |
| Static PFD and CP offset at zero error (ps) | -6.2 | -7.9 | -5.6 | benches/pump.py pfd_check |
| PFD, CP and bias power (uW) | 7, 64, 91 | 6, 48, 66 | 9, 91, 133 | benches/pump.py |

The PFD and CP lock with fb about 6 ps late; the cause is not yet known. in_window switches
between 40 and 60 ps at tt, between 60 and 100 ps at ss and near 40 ps at ff. At ss the top of
band 0 is 5.29 GHz and the smallest overlap 32%, short of the design aims of 5.3 GHz and 35%
but inside the specification's limits. These gate no row yet.

## Plots

Both plots are generated and committed with their generators (`make plots` remakes them), from
schematic simulations at tt. doc/vco_tuning.png holds the tuning curves of all 32 bands, from
`benches.vco_plot`. doc/lock_transient.png holds the phase error at the PFD pins and vctrl in the
loop bench's settling run at 9.6, from `benches.plots`; the committed copy was drawn from the raw
file of `signoff sim signoff/daedal_quad.toml loop --corner tt`.
