# daedal-quad

daedal-quad is a fractional-N ring PLL on ASAP7 low-threshold FinFETs at 0.7 V. It multiplies a
250 MHz reference to quadrature clocks I, Q, IB and QB at 1.6 to 2.4 GHz for the PHY of a wide
stacked-memory interface. A first-order accumulator dithers a multi-modulus divider between two
moduli, and a digital-to-time converter (DTC) on the feedback edge cancels the resulting phase
ramp, so the phase detector sees a clean edge at every fractional ratio from 6.4 to 9.6. The DTC's
gain is held in a register that an LMS loop will learn; in this release it is preset from the
DTC's own bench. A stochastic monitor of duty and I/Q skew is planned and not yet built.

```
 ref 250 MHz ──► PFD ──up/dn──► CP ──► loop filter ──vctrl──► VCO 3.2-4.8 GHz ─ck/ckb─► DIV2 ──► I Q IB QB ──► BUF ──► PHY (4 x 50 fF)
                  ▲  early, in_window                       band[4:0]                  │  I
                  │                                                                   ▼
                  └──── fb ◄── DTC ◄── div ◄── MMD (2/3 x 3, moduli 6-10) ◄── I
                          │     ▲ code[9:0]      ▲ modulus[3:0], registered on div
                          └─last┴──── frac_accum (clocked by last) ──┘
```

## Results

Every figure below is from the schematic (ngspice on the hand-written transistor netlists, no
layout extracted). Each was printed by the bench named in the last column in the `signoff run`
that `.ci/run` made on clean clones of commits e6db944 and 098c1d4 with an empty HOME. Both ended
SIGNOFF OPEN with identical figures. The loop bench names its two runs, described under "Closed-loop runs". The loop power row
is judged at tt only, so signoff records no ss or ff value for it.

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

The I/Q spacing, duty, bandwidth, phase margin, lock time, jitter, monitor skew, model agreement,
logic and flow rows are not built yet and stand in signoff/pending with their reasons, as do the
monitor front end and the four planned faults. CI prints that list. The loop power is the supply
of every analog block of the loop at 2.4 GHz, including the four buffers into 50 fF. The logic
runs in d_cosim and draws no power in the deck, so its 0.4 mW budget is not included.

## Getting started

The project needs these tools on the path: `signoff` (the sign-off command), ngspice 45 with
XSPICE and d_cosim, Icarus Verilog, make and Python 3.11 with venv. The ASAP7 kit is read from
`$PDK_ROOT/asap7`. Two commands do everything on a fresh machine:

```
make signoff    # creates the Python environment, then runs signoff run signoff/daedal_quad.toml
make test       # creates the Python environment, then runs the pytest suite
```

Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means every
failing item is on the pending list, which is the state of this release. `make sim BENCH=loop
CORNER=tt` runs one bench at one corner while designing.

## Layout of the tree

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block |
| rtl/ | synthesisable SystemVerilog |
| benches/ | the bench script (`python -m benches vco\|dtc\|loop`), measurements, d_cosim glue, quick design checks |
| benches/behavioural/ | behavioural oscillator and MMD, used only by the loop's settling run |
| tests/ | pytest and cocotb tests; tests/cases/ holds inputs written by the project |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and plots |

## Closed-loop runs

The loop bench (`python -m benches loop`) works at channel 9.6 (2.4 GHz) from presets that it
measures itself at the corner: it searches the band at mid-window on the transistor VCO, takes a
five-point tuning table of that band, sets vctrl for 2.4 GHz and the I_cp trim for a 1.7 MHz
crossover from the measured k_f, reads the DTC's fine and coarse steps from three static codes
for the accumulator's gain and coarse step, and measures the MMD's clock-to-div delay. It then
makes two runs side by side, each of which names the figures it gives.

| Run | What is on transistors | Start | Figures |
|---|---|---|---|
| settling | PFD, CP, bias, filter, DTC and every logic buffer; the accumulator and a behavioural MMD in one Icarus image through d_cosim; a behavioural oscillator (XSPICE d_osc) with the band's tuning table | feedback 120 ps behind the reference, vctrl and the filter's integrating node preset so that only the loop's fast mode is excited | start_error_ps, phase_error_ps |
| locked | every analog block of the loop, the four buffers into 50 fF, the MMD's clock dummies and the monitor stubs; the accumulator through d_cosim | in lock, feedback 40 ps behind the reference at the PFD pins | count_error, correction_sign, power_mw |

A bare 120 ps phase step takes about 600 ns to settle below 10 ps through the filter's two slow
modes, and the transistor PFD, CP and DTC cost 20 to 45 ms a time step at the 3 ps largest step
that ASAP7 decks need, so the settling run starts with the slow modes cancelled. The state is
found from the linear loop at the corner's measured k_f and I_cp, evolved back over the time
the phase detector is held in reset. Both runs are first made once with the phase detector held
in reset, which gives the feedback edge times and the reference path's delay, so the reference
can be placed against them. The phase detector compares at its own ref and fb pins.

The full transistor loop (`make full-loop`, benches/full_loop.py) was timed once at tt: the
locked run's deck with the settling run's start and 36 reference cycles. An earlier version of
its start calculation did not yet allow for the phase drift before the first comparison, so it
started at 71 ps instead of 120 ps. Its 148.5 ns of simulated time took 48 minutes of wall time,
52 minutes with its reset pre-run, on the 8-core machine shared with other runs, and its last ten
reference cycles showed at most 9.7 ps. That is over the 30 minutes that CI allows a corner, so
CI uses the two runs above.

## CI

`.ci/run` installs what it needs, runs `make test`, then `signoff run` on each configuration in
signoff/, and prints signoff/pending. On this 8-core machine the whole of it took 2486 s on a
clean clone of commit e6db944 and 2259 s (38 minutes) on one of commit 098c1d4. The loop bench at
three corners side by side is the longest part. CI's limit is two hours.
