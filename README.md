# daedal-quad

daedal-quad is a fractional-N ring PLL on ASAP7 low-threshold FinFETs at 0.7 V. It multiplies a
250 MHz reference to quadrature clocks I, Q, IB and QB at 1.6 to 2.4 GHz for the PHY of a wide
stacked-memory interface. A first-order accumulator dithers a multi-modulus divider between two
moduli, and a digital-to-time converter (DTC) on the feedback edge cancels the resulting phase
ramp, so the phase detector sees a clean edge at every fractional ratio from 6.4 to 9.6. The
logic calibrates the loop from reset: it searches the oscillator band, measures the oscillator's
gain and trims the pump current to it, closes the loop, learns the DTC's gain and coarse step by
LMS and detects lock. A phase-domain model, fed by block simulations at each corner, predicts
bandwidth, phase margin, jitter, spurs and lock time. The front end of a stochastic monitor of duty
and I/Q skew (taps on the four phases, two muxes, two sense flops and a noisy sampling ring) is
built and loads the divider; its controller and sampling model are not yet built.

```
 ref 250 MHz ──► PFD ──up/dn──► CP ──► loop filter ──vctrl──► VCO 3.2-4.8 GHz ─ck/ckb─► DIV2 ──► I Q IB QB ──► BUF ──► PHY (4 x 50 fF)
                  ▲  early, in_window                       band[4:0]                  │  I
                  │                                                                   ▼
                  └──── fb ◄── DTC ◄── div ◄── MMD (2/3 x 3, moduli 6-10) ◄── I
                          │     ▲ code[9:0]      ▲ modulus[3:0], registered on div
                          └─last┴──── pll_logic: accumulator and LMS on last; sequencer, band search, trim, lock detect, registers on ref
```

## Results

Every figure below is from the schematic (ngspice on the hand-written transistor netlists, no
layout extracted) or from the model fed by schematic block runs at the same corner, as the table
says. Every figure was printed by the `signoff run` that `.ci/run` made on a clean clone of commit
1fdf460 with an empty HOME on six cores (run S below), which ended SIGNOFF OPEN, but the start-up
and divider rows. Those come from the startup and divider benches by hand at each corner on the
oscillator of this release, whose output stages and enable changed after run S. The loop power row is judged at tt only. Rows named wire2x take every wire load doubled (cwire 0.3 fF).

| Figure | tt | ss | ff | Limit | Row | Status | Run |
|---|---|---|---|---|---|---|---|
| Lowest I/Q output in the window (GHz) | 0.903 | 0.567 | 1.356 | at most 1.6 | output_low | met | S, vco bench, schematic |
| Highest I/Q output in the window (GHz) | 3.306 | 2.642 | 3.711 | at least 2.4 | output_high | met | S, vco bench, schematic |
| Smallest adjacent band overlap (%) | 54.4 | 32.0 | 71.7 | at least 25 | band_overlap | met | S, vco bench, schematic |
| Lowest I/Q output, wire loads doubled (GHz) | 0.903 | 0.567 | 1.356 | at most 1.6 | output_low_wire2x (project row) | met | S, vco bench at cwire 0.3 fF, schematic |
| Highest I/Q output, wire loads doubled (GHz) | 3.299 | 2.634 | 3.705 | at least 2.4 | output_high_wire2x (project row) | met | S, vco bench at cwire 0.3 fF, schematic |
| Smallest band overlap, wire loads doubled (%) | 54.7 | 32.5 | 72.0 | at least 25 | band_overlap_wire2x (project row) | met | S, vco bench at cwire 0.3 fF, schematic |
| ck cycles less twice the I cycles, loaded run included | 0 | 0 | 0 | at most 0 | vco_division (project row) | met | S, vco bench, schematic |
| Start-up runs in which ck has stopped, of 32 (8 seeds, band 0 at the top of the window and the 2.4 GHz point, en driven or tied high through a supply ramp) | 0 | 0 | 0 | at most 0 | vco_startup (project row) | met | startup bench by hand, schematic |
| I/Q spacing error at the PHY pins at 2.4 GHz, worst of 8 mismatch seeds (ps) | 1.87 | 2.36 | 1.73 | at most 3 | iq_spacing | met | divider bench by hand, every device mismatched, schematic |
| Lowest PHY duty at 2.4 GHz, worst of 8 seeds (%) | 49.87 | 49.77 | 49.92 | at least 48 | duty_low | met | divider bench by hand, schematic |
| Highest PHY duty at 2.4 GHz, worst of 8 seeds (%) | 50.81 | 51.02 | 50.71 | at most 52 | duty_high | met | divider bench by hand, schematic |
| I/Q spacing error, wire loads doubled (ps) | 1.97 | 2.51 | 1.71 | at most 3 | iq_spacing_wire2x | met | divider bench by hand at cwire 0.3 fF, schematic |
| Lowest PHY duty, wire loads doubled (%) | 49.85 | 49.70 | 49.92 | at least 48 | duty_low_wire2x | met | divider bench by hand at cwire 0.3 fF, schematic |
| Highest PHY duty, wire loads doubled (%) | 50.81 | 51.01 | 50.71 | at most 52 | duty_high_wire2x | met | divider bench by hand at cwire 0.3 fF, schematic |
| DTC range, code 0 to 1023 (ps) | 990.8 | 1368.4 | 783.0 | at least 700 | dtc_range | met | S, dtc bench, schematic |
| DTC range, wire loads doubled (ps) | 1083.5 | 1497.8 | 850.4 | at least 700 | dtc_range_wire2x | met | S, dtc bench at cwire 0.3 fF, schematic |
| Extra DTC edges on a code change after last | 0 | 0 | 0 | at most 0 | dtc_single_edge (project row) | met | S, dtc bench, schematic |
| DTC last over the output plus fb to early, codes 0 and 1023 (ps) | 42.9 | 60.6 | 34.2 | at least 0 | dtc_last_margin (project row) | met | S, dtc bench, schematic |
| The same with wire loads doubled (ps) | 51.6 | 72.7 | 40.5 | at least 0 | dtc_last_margin_wire2x (project row) | met | S, dtc bench at cwire 0.3 fF, schematic |
| div's shortest high time in the plan less last at the largest code sent there (ps) | 968.3 | 626.7 | 1135.6 | at least 0 | dtc_div_high_margin (project row) | met | S, dtc bench, schematic |
| Starting phase error (ps) | 70.3 | 70.3 | 70.3 | at least 50 | lock_start | met | S, loop bench, settling run, schematic |
| Phase error, last ten of 50 reference cycles (ps) | 3.17 | 4.63 | 8.95 | at most 20 | lock_typical, lock_corners | met | S, loop bench, settling run, schematic |
| Model against transistors over the step (% of the step) | 1.24 | 4.04 | 4.29 | at most 20 | model_agreement | met | S, loop bench, settling run against the model from the same start |
| I cycles between the ten cycles' feedback edges, less the moduli sent | 0 | 0 | 0 | at most 0 | lock_count | met | S, loop bench, locked run, schematic |
| Divider periods whose count differs from the modulus sent | 0 | 0 | 0 | at most 0 | divider_count (project row) | met | S, loop bench, locked run, schematic |
| Pump charge corrects both the 40 ps lag and the 40 ps lead | 1 | 1 | 1 | at least 1 | lock_correction | met | S, loop bench, locked run, schematic |
| Loop power at 2.4 GHz with the monitor off, logic excluded (mW) | 8.46 | | | at most 32 (tt) | loop_power | met | S, loop bench, locked run, schematic |
| Closed-loop -3 dB bandwidth on 6.4, 8.0, 9.6 and the fallback channel at the pump code each cold start chose (MHz) | 2.64, 2.40, 2.62, 2.24 | 2.48, 2.49, 2.52, 2.62 | 2.84, 2.56, 2.77, 2.46 | 1.625 to 3.375 | bandwidth | met | S, model bench, model |
| Phase margin on the same channels at the same codes (degrees) | 65.2, 64.9, 65.2, 64.5 | 65.1, 65.1, 65.0, 64.9 | 62.8, 61.7, 62.5, 61.1 | at least 50 | phase_margin, phase_margin_typical (project row, tt) | met | S, model bench, model |
| Integrated jitter at 2.4 GHz on 9.6, 10 kHz to 100 MHz (ps rms) | 1.38 | 1.49 | 0.99 | at most 5, stretch 4 | jitter, jitter_stretch | met | S, model bench, model: an estimate from .noise and ISF sensitivities with BSIM-CMG default noise parameters |
| Worst fractional spur after LMS (dBc) | -46.1 | -41.9 | -51.5 | stretch, at most -35 | spur_stretch | met | S, model bench, model |
| Reset to lock with LMS converged, slowest of six cold starts (us) | 28.1 | 38.3 | 30.3 | at most 40 | lock_time | met | S, model bench, the logic in Icarus around the model's plant |
| k_f read by the logic's counts at the worst window phase against the slope at the lock point, worst of six cold starts (%) | 5.18 | 4.04 | 6.34 | at most 5 | kf_read (project row) | missed at tt and ff, pending | S, model bench, the logic in Icarus around the model's plant |
| The sequencer's wait after a force change over the force path's slow time constant | 14.78 | 9.89 | 23.27 | at least 4 | force_wait (project row) | met | S, model bench, schematic force path |
| Wrong sense flop and hit decisions, data 5 ps either side of each sampling edge | 0 | 0 | 0 | at most 0 | monitor_resolve, monitor_resolve_typical (project rows) | met | S, monitor_fe bench, schematic |
| Sampler at the slowest trim code (MHz) | 189.1 | 175.0 | 230.9 | at most 300 | sampler_low (project row) | met | S, monitor_fe bench, schematic |
| Sampler at the fastest trim code (MHz) | 471.6 | 388.8 | 626.7 | at least 300 | sampler_high (project row) | met | S, monitor_fe bench, schematic |
| Logic bench failures, cases | 0, 27 | | | 0, at least 6 | logic_bench, logic_cases | met | S, logic bench, RTL in Icarus around the model's plant |
| Unknown outputs after reset | 0 | | | 0 | logic_reset | met | S, Icarus reset test |

The monitor's skew row, kf_read and the logic's flow rows stand in signoff/pending with their
reasons, as do the planted layout fault, one review case and CI's CPU budget; CI prints that list.
The logic bench and its reset test are RTL runs, which no corner bears on. The loop power is the
supply of every analog block of the loop at 2.4 GHz, including the four buffers into 50 fF and the
monitor front end while off, whose taps and first mux levels follow the phases and whose reference
divider draws 3.5 uA. The logic runs in d_cosim and draws no power in the deck, so its 0.4 mW
budget is not included.

Three faults are planted by patches in tests/faults/, and run S caught all three: the LMS's update
sign reversed (the logic bench counted 102 failed checks), the loop filter's C2 written as 45 pF
(the model bench's phase margin at tt fell to 28.7 to 29.5 degrees on the four channels, against
the project row phase_margin_typical's 50) and one comparator's inputs swapped in the monitor
front end (6 wrong decisions at tt, against the project row monitor_resolve_typical's 0).

## Closed-loop runs

The loop bench (`python -m benches loop`) works at channel 9.6 (2.4 GHz) from presets that it
measures itself at the corner with the same block measurements as the model bench
(benches/blocks.py). It finds the band by an interpolation search at mid-window on the transistor
VCO, reads vctrl and the local k_f from a close pair of oscillator runs 5 mV either side of the
operating point, placed again about vctrl until it holds it, measures all eight pump currents
there and picks the code whose crossover is nearest 1.7 MHz, reads the DTC's fine and coarse
steps from three static codes and the MMD's clock-to-div delay, takes the pump's static offset
from two short comparisons with fb driven through the whole DTC at code 16 as in the loop, and fits R, C1 and C2 from an AC run of the loop filter for its
model. It then makes two runs side by side, each of which names the figures it gives.

| Run | What is on transistors | Start | Figures |
|---|---|---|---|
| settling | PFD, CP, bias, filter, DTC and every logic buffer; the product's logic top pll_logic and a behavioural MMD in one Icarus image through d_cosim, from the logic's preset start with LMS acting; a behavioural oscillator (XSPICE d_osc) with the band's tuning table | the filter at its locked state and only the reference moved by 70 ps, 50 reference cycles | start_error_ps, phase_error_ps (last ten cycles), step_error_pct against the model's step response from the same state with the same corner's measured parameters |
| locked | every analog block of the loop, the four buffers into 50 fF, the MMD's clock dummies and the monitor front end, off; pll_logic through d_cosim from its preset start with LMS acting, driving the band, pump code, modulus, DTC code and early trim | in lock with feedback 40 ps behind the reference at the PFD pins, vctrl set from a run of the same deck with the phase detector held in reset; the reference jumps after five cycles so that the lag becomes a 40 ps lead | count_error and divider_miscounts against the moduli sent, correction_sign (lag and lead each within 25% of I_cp times the error sum), power_mw, the drift before the first comparison |

Both runs are preceded by a run with the phase detector held in reset, which gives the feedback
edge and the reference path's delay, so the reference is placed against the PFD's own pins. The
settling deck keeps the start-up file's charge tolerance under a 20 ps largest step with
xtrtol=2 on its first attempt, and the all-transistor deck ngspice's own tolerances under a 3 ps
step with xtrtol=2. A held run and the run it places retry a stalled step together, so that both
always share their settings. Each stand-in for a logic input pin drives the 1 fF of the logic's
first cell, and each logic output reaches its pin through one inverter of its output cell.

The full transistor loop (`make full-loop`, benches/full_loop.py) was timed once at tt in an
earlier release: 148.5 ns of simulated time took 48 minutes of wall time. That is over the 30
minutes that CI allows a corner, so CI uses the two runs above, as the specification allows. The
settling and locked decks run the product's top pll_logic through d_cosim, and the only bench
wrapper around it is the reset glue and the preset register writes.

## Getting started

The project needs these tools on the path: `signoff` (the sign-off command), ngspice 45 with
XSPICE and d_cosim, Icarus Verilog, yosys, make and Python 3.11 with venv. The ASAP7 kit is read
from `$PDK_ROOT/asap7`. Two commands do everything on a fresh machine:

```
make signoff    # creates the Python environment, then runs signoff run signoff/daedal_quad.toml
make test       # creates the Python environment, then runs the pytest suite
```

Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means every
failing item is on the pending list, which is the state of this release. `make sim BENCH=loop
CORNER=tt` runs one bench at one corner while designing. Outside CI, `make crossings` runs the
pump, oscillator, oscillator start-up and DTC checks at the crossings of the specification's ranges, `make
dtc-linearity` the DTC's 80-code sweep, `make early-trim` the early flop's threshold over its 32 trim codes, `make long-settle` the settling run over 120 reference cycles at tt and ss, `make logic` the logic bench, and `make plots` redraws the
plots.

## Layout of the tree

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block |
| rtl/ | synthesisable SystemVerilog, one module a file, under pll_logic |
| model/ | the phase-domain model: linear loop, event-driven loop and plant, spurs, noise |
| benches/ | the bench script (`python -m benches vco\|divider\|startup\|dtc\|monitor_fe\|loop\|model\|logic`), shared block runs (blocks.py), measurements, d_cosim glue, crossings, plots |
| benches/decks/ | plain decks that a bench script includes, each runnable by hand from that folder on the typical corner beside them |
| benches/behavioural/ | behavioural oscillator and MMD, used only by the loop's settling run |
| tests/ | pytest and cocotb tests; tests/logic/ holds the logic bench, tests/cases/ inputs written by the project, tests/faults/ the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and plots |

## CI

`.ci/run` installs what it needs, runs `make test`, then `signoff run` on each configuration in
signoff/, and prints the signoff run's CPU and wall time, the analysis seconds of one fixed deck
and signoff/pending. The fixed deck is the loop bench's tt settling run with its held run, whose
seconds compare runs made on different machines. signoff runs as many benches side by side as the
larger of two and the core count. Under signoff each bench runs one simulation at a time on its
own share of the cores and waits for no core that another bench holds (benches/cores.py). Run by
hand, a bench runs as many simulations at once as the cores it is given. No bench limits a run by
seconds.

| Run | Commit | Cores | Wall time in all (s) | Signoff wall time (s) | Signoff CPU (core-minutes) | Fixed deck (s) | Verdict |
|---|---|---|---|---|---|---|---|
| X | 9fa40c4 | 8 | 2506 | 2458 | 142.6 | 705.1 | SIGNOFF OPEN |
| W | 0226dec | 2, under `taskset -c 0,1` | 5226 | 5178 | 152.6 | 921.7 | SIGNOFF OPEN |
| V | 0226dec | 6, under `taskset -c 2-7` | 2980 | 2932 | 159.5 | 951.8 | SIGNOFF OPEN |
| T | 1fdf460 | 2, under `taskset -c 0,1` | 5146 | 5091 | 150.6 | 633.3 | SIGNOFF OPEN |
| S | 1fdf460 | 6, under `taskset -c 2-7` | 2776 | 2720 | 158.5 | 793.6 | SIGNOFF OPEN |
| landing | 7c35fc4 | 8, CI's own machine | 2821 | 2738 | 179.6 | 687.6 | SIGNOFF FAIL |
| R | 15b8995 | 2, under `taskset -c 0,1` | 4485 | 4429 | 121.7 | 987.8 | SIGNOFF OPEN |
| P | 93395d5 | 2, under `taskset -c 0,1` | 6052 | 5928 | 168.4 | 1208.8 | SIGNOFF OPEN |
| Q | 93395d5 | 6, under `taskset -c 2-7` | 3443 | 3340 | 187.3 | 1191.9 | SIGNOFF OPEN |
| N | 801842f | 2, under `taskset -c 0,1` | 7219 | 7099 | 196.1 | 1534.3 | SIGNOFF OPEN |
| M | 801842f | 8 | 4035 | 3957 | 212.6 | 1551.7 | SIGNOFF OPEN |
| L | a7a2cdf | 2, under `taskset -c 0,1` | 6646 | 6561 | 181.8 | 1204.2 | SIGNOFF FAIL |
| K | df74241 | 2, under `taskset -c 0,1` | 6230 | 6151 | 200.2 | not recorded | SIGNOFF OPEN |
| J | df74241 | 8 | 2352 | 2258 | 191.3 | not recorded | SIGNOFF OPEN |
| G | 8cc6e06 | 2, under `taskset -c 0,1` | 5349 | 5251 | 171.6 | not recorded | SIGNOFF OPEN |
| H | 8cc6e06 | 8 | 1944 | 1854 | 169.4 | not recorded | SIGNOFF OPEN |
| F | 3007c8b | 2, under `taskset -c 0,1` | 6302 | 6192 | 181.4 | not recorded | SIGNOFF OPEN |
| E | c8bc11e | 8 | 2684 | 2624 | 200.0 | not recorded | SIGNOFF OPEN |

Each run was a clean clone with an empty HOME, and each caught every planted fault with every
failing item on the pending list, but run L, whose planted C2 fault caught nothing, and the
landing run, which caught its three but missed the ff model rows. The landing run and runs S to W
carried three planted faults, the runs before them two. Run X, of commit 9fa40c4 on all eight cores
with nothing else running, printed every figure as run V did and caught all three faults in 2506 s,
with 142.6 core-minutes in its signoff run. The plan's budgets are 90 minutes on two cores before the divider, the
monitor front end and the flow join CI, and 120 minutes and 180 core-minutes with them.

Runs S and T of commit 1fdf460 are the first with the divider bench, the monitor front end and the
oscillator's wire-doubled rows. They ran side by side on disjoint cores, T on cores 0 and 1 and S
on cores 2 to 7, and printed the same figures to the last digit. T ended SIGNOFF OPEN in 5146 s
with all three faults caught. Its two cores ran the oscillator, divider and DTC benches for the
first 20 minutes, the divider holding both for 16 of them, then the model and loop benches. The ff
loop bench started when the tt one ended, 52 minutes in, and ran alone for its last 18 minutes
while the other core stood idle, and the planted faults took the last 5 minutes. The divider bench
took about 11 core-minutes a corner for both wire loads, against the plan's 8 on the slower
machine, and commit 0226dec cut each of its runs by a third (design notes, divider bench). Runs V
and W of that commit ran side by side as S and T did and printed every figure as S did but the
divider's. In W the divider bench held both cores for 11.5 minutes against T's 16, and took 209
to 242 s a corner and wire load, about 7.6 core-minutes a corner. W ended SIGNOFF OPEN in 5226 s,
within the 90 minutes, with its fixed deck at 921.7 s against T's 633.3 s, so the machine ran
slower than in T and the saving does not show in W's total against T's. Runs V and W on one side
and S and T on the other took 159.5 and 152.6 against 158.5 and 150.6 core-minutes.

The landing run is the CI run of commit 7c35fc4 on CI's own eight-core machine. Its model bench
stopped at ff, where the tuning shape fitted to the oscillator runs fell at the top of the window,
so the ff model rows had no value and the run ended SIGNOFF FAIL after 2821 s. Commit 1fdf460
adds the runs that keep the shape rising (design notes, model). Every other row was met or
pending as in run S, with the fixed deck at 687.6 s.

Run R is commit 15b8995 under `taskset -c 0,1`, and it ended SIGNOFF OPEN in 4485 s, within the 90
minutes, with both planted faults caught (the LMS sign reversal failed 102 checks of the logic
bench, and the C2 fault put the phase margin at tt at 28.7 to 29.5 degrees) and every figure equal
to run Q's. Its signoff run took 121.7 core-minutes. No other CI run shared the machine, but cores
2 to 7 carried up to six single-threaded design simulations for most of it. The loop benches took
29.5 to 30 minutes each, and the same tt loop bench alone on one otherwise quiet core took 26.6
minutes, with 753 s for the fixed deck against run R's 987.8 s. Runs P and Q, of commit 93395d5
with the same circuits, took 1208.8 and 1191.9 s for it; whether their machine was slower or
more loaded was not measured apart.

Runs P and Q ran side by side on disjoint cores, P on cores 0 and 1 and Q on cores 2 to 7, so
neither waited for a core of the other, but they shared the machine's memory and caches while Q
ran. Q ended SIGNOFF OPEN in 3443 s and P in 6052 s, 652 s over the 90 minutes, with every figure
equal to Q's.

signoff starts the benches in the order of the locked rows, two at a time on two cores, so one
core runs two of the three loop benches back to back and the run lasts about as long as the
oscillator and DTC benches, one model bench, two loop benches and the planted faults in turn
(design notes, loop deck). The signoff run's CPU stands over its budget of 140 core-minutes on
eight cores, 142.6 in run X, and ci_cpu_budget stays in signoff/pending.

Run L was made on commit a7a2cdf, which first carried the varactor loads. Every loop, DTC,
oscillator and logic row was met at every corner, but the model bench stopped at tt in its DTC
noise deck, so the planted C2 fault could catch nothing, and the run ended SIGNOFF FAIL in 6646 s.
Runs M and N, on commit 801842f with the dummy gates back, ran side by side on the same cores,
ten simulations on eight, and ended SIGNOFF OPEN in 4035 and 7219 s.
