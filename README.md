# fwdclk

fwdclk is an integer-N clock IP for ASAP7 that multiplies a 250 MHz reference by N = 16 to 24, giving a 4.0 to 6.0 GHz forwarded clock for a die-to-die link. It runs from 0.7 V ±5% between 0 and 105 °C and drives a 20 fF link-driver load. A three-stage current-starved ring with a 15-segment band bank is locked by a tri-state phase-frequency detector and a current-steering charge pump into a clamped second-order RC filter. The ring's V-I converter sets its current from VCTRL and a filtered floor, whose filter is bypassed for about 300 ns after EN so that the ring is at speed before the band search. The prescaler alone hangs on the splitter's CK and CKB, and the retime flop and output buffer take their clock from another ring stage through a tap that switches at mid-swing, so that CLK_OUT runs within a point of 50% high, with a dummy gate that keeps that stage's load equal to the splitter's. The feedback divider is a pulse-swallow divider (N = 4B + A) around a 4/5 prescaler whose 2/3 core is built from dual-phase dynamic pseudo-NMOS ((DP)²) latches.

This is a pre-layout design on predictive models. Every analog block is a transistor-level schematic. The SystemVerilog logic in `rtl/` starts the bias, searches the band by counting the prescaler output, trims the pump from the ring's measured gain, closes the loop and detects lock. A real-number SystemVerilog model of every analog block in `model/`, fitted at each corner from that corner's transistor benches, runs around the same logic for the start-up, relock and false-lock figures, and a Python budget gives the loop's bandwidth, phase margin and a random jitter estimate.

```
 REF_CLK ──┬────────────────────────────────────────────────────────────┐
           v                                                            v
        ┌─────┐ UP,DN ┌────┐ VCTRL ┌─────────┐  OCK   ┌────────┐   ┌────────┐
        │ pfd ├──────>│ cp ├──┬───>│ vco     ├──┬────>│ retime ├──>│ outbuf ├──> CLK_OUT (20 fF)
        └──▲──┘       └─▲──┘  │    │ 16 bands│  │     └────────┘   └────────┘
           │FDIV    TRIM│   ┌─┴────┴──┐      │  v CK,CKB
           │            │   │ lpf     │      │ ┌────────────┐ FP ┌──────────┐
           │            │   │ clamp,  │ BAND │ │ prescaler  ├───>│ swallow  │
           │            │   │ force   │      │ │ 4/5, (DP)² │<───┤ B and A  │
           │            │   └─────────┘      │ └────────────┘ MC └────┬─────┘
           └────────────┼────────────────────┼──────────────────────────┘ FDIV
                        │                    │
                 logic (rtl/): N, BAND, TRIM, FORCE, SEL, DUMP, OUT_EN, from counts of FP and the lock detector
 bias: beta multiplier and V/R reference ──> NBIAS for the pump and comparators
```

## Results

Each figure of an analog block comes from the schematic (no analog block is drawn), the flow rows come from the routed layout of the logic, and each names its bench and corner; the slow and fast corners are in the datasheet (`doc/datasheet.md`). Rows not met yet are listed in `signoff/pending` with their reason and best figure. The figures are those of the sign-off rows of `.ci/run` on a clean clone of commit f9fb3b4 (rows 3,605 s on 8 cores), after the tap change of d976488, which ended SIGNOFF OPEN with every failure on `signoff/pending`.

| Row | Limit | Figure | Run |
|---|---|---|---|
| range_low | at most 4.0 GHz | 1.81 to 1.82 GHz | ring bench, tt, 0 and 105 °C, schematic |
| range_high | at least 6.0 GHz | 9.75 to 9.89 GHz | ring bench, tt, 0 and 105 °C, schematic |
| band_overlap | at least 8% | 13.0 to 15.1% | ring bench, tt, 0 and 105 °C, schematic |
| ring_drift (own row) | at most 5% | 4.24% | ring_drift bench, tt, schematic |
| ring_start (own row) | at most 0.5% | 0.048% | ring_start bench, tt, 0 and 105 °C, converter from EN with the supply up, schematic |
| divide_all_n | 0 miscounted cases | 0 | divider bench, tt, 0 and 105 °C, schematic |
| mc_loop | at most 2 input cycles | 0.62 to 0.68 cycles | divider bench, tt, 0 and 105 °C, schematic |
| divider_overlap (own row) | at most 2 ps | 1.08 to 1.29 ps | divider bench, splitter driven from a ring stage, 1 ps step, tt, 0 and 105 °C, schematic |
| divide_mismatch | 0 miscounted cases | 0 over 20 seeds | divider_mismatch bench, tt and ss, 15 mV, schematic |
| divider_mismatch_overlap (own row) | at most 2 ps | 1.51 ps (2.09 ps at ss, missed) | divider_mismatch bench, tt, 1 ps step with crossings read from a cubic, schematic |
| latch_low | at most 140 mV | 89.8 to 89.9 mV | latch bench, tt, 0 and 105 °C, schematic |
| latch_overlap (own row) | at least 3 ps | 4.66 to 5.29 ps | latch bench, tt, 0 and 105 °C, schematic (3.79 ps at ff) |
| static_phase | at most 20 ps | 3.75 ps | pfdcp bench, tt, schematic |
| ref_spur | at most -35 dBc | -79.3 dBc | pfdcp bench, tt, schematic |
| pfd_reset_on, pfd_dead_zone, dump_dn_first (own rows) | at most 40 ps, above 0, at most 20 mV | 28.1 ps, 19.3 ps, 6.0 mV (reset 38.2 ps at ss) | pfdcp bench, tt, schematic |
| pump_current_r (own row) | 146 to 219 mV | 182.5 mV | bias bench, tt, operating point, schematic |
| output_pulse | at least 70 ps | 79.4 ps (79.8 at ss, 78.6 at ff) | output bench, tt, the whole vco block through OUT_EN, bypass and handover sweeps, ring stops and steady running, schematic |
| output_steady_pulse (own row) | at least 70 ps | 82.9 ps (82.2 at ss, 83.2 at ff) | output bench, tt, steady running on the whole vco block at 4.0 and 6.0 GHz, schematic |
| output_duty (own row) | within 3 points of 50% | 0.18 points (0.62 at ss, 0.18 at ff) | output bench, tt, as above |
| lock_typical, lock_corners | at least 20 locked cycles | 50 cycles | loop bench settling run, tt, schematic with behavioural ring and divider |
| lock_start | at least 100 ps | 147 ps | loop bench settling run, tt |
| power | at most 20 mW | 2.55 mW | loop bench transistor run in lock, tt, schematic |
| lock_run_count (own row) | 0 miscounted periods | 0 of 10 | loop bench transistor run near lock, tt, schematic |
| lock_run_correction (own row) | at least 50% | 84% | loop bench transistor run near lock, tt, schematic |
| model_agreement | at most 20% | 4.6% | loop bench, tt, the model's phase-step response against the settling run |
| model_agreement_small (own row) | at most 20% | 6.8% | loop bench, tt, the model against the transistor run started 30 ps from lock |
| bandwidth_low, bandwidth_high | 4 to 12 MHz | 7.54 to 8.08 MHz | model bench, tt, closed-loop −3 dB frequency (peaking included) from the loop budget at every lock the model made, with the pump's charge slope near alignment, blocks measured on the schematic |
| phase_margin | at least 50° | 62.2° | model bench, tt, as above |
| loop_gain_aim (own row) | within ±20% | +10.2% | model bench, tt, loop gain in lock against the trim's aim |
| jitter | at most 4 ps | 3.59 ps (3.89 ps at ss, 3.92 ps at ff) | model bench, tt, random-jitter estimate at N = 24 |
| cold_start | at most 6 µs | 2.67 µs | model bench, tt, real-number model around the logic, fitted to the schematic at the corner |
| relock | at most 3 µs | 1.80 µs | model bench, tt, every change of N |
| relock_pulse | at least 70 ps | 82.7 ps | model bench, tt, cold starts and every change of N, the output at the duty measured on the whole vco block |
| loss_of_lock | at most 16 periods | 4.2 periods | model bench, tt, reference stopped high and low |
| false_lock | 0 events | 0 | model bench, tt, BAND_OVR 0.1% short of the target on either side, BAND_OVR on every band at N = 16 and 24, and drift into either clamp |
| logic_bench | 0 failures | 0 | logic bench, Icarus, logic alone and around the model |
| logic_unreachable | at least 1 | 1 | logic bench, references above and below every band end in their error flags |
| logic_reset | 0 unknowns | 0 | logic bench, reset testbench |
| flow_setup, flow_hold | at least 0 ps | 40.1 ps (slow), 19.8 ps (fast) | flow bench, the logic routed by the stock OpenROAD flow, timed at the slow and fast corner on its routed layout |
| flow_derate | at least 5% | 5.0% | flow bench, read back from the timer |
| flow_route | 0 violations | 0 | flow bench, detailed routing |

The loop bench first measures the transistor ring with its real loads at the corner, chooses the band and VCTRL for 6.0 GHz (band 11, 0.376 V at tt), and trims the pump with the logic's own rule, from the whole FP edges that the ring's frequencies at the V1 and V2 taps of that band give over the count window (code 4 at tt). The rule is written once in Python (`model/budget.py`) and once in the logic, and both are checked against one known-answer table (`tests/cases/trim_codes.csv`). It then makes two runs side by side. The settling run keeps bias, detector, pump and filter as transistors and replaces the ring and divider by a phase integrator fitted to the measured tuning curve. It starts about 150 ps from lock and runs for two time constants of the filter zero and at least 96 reference cycles. The transistor run is the whole IP, started 30 ps from lock, for ten reference cycles, and checks that every FDIV period holds exactly 24 ring cycles and that the loop removes the error. Last, the real-number model is given the bench's own pump current, tuning fit, reset on-time and the corner's passive scales, together with the pump's charge slope near alignment and the span of lag it holds for, measured at the bench's trim and lock VCTRL, and its responses to the same start errors are compared cycle by cycle with the settling run and with the ten-cycle transistor run. The filter's parasitic capacitance, the detector's clock-to-Q and the FP and FDIV delays stay at their typical values; the bench names them and reruns the comparison with each moved, which changed model_agreement by at most 0.15 points at ss and ff. The whole transistor loop simulated at about 18 s a nanosecond on one core here in its first cut (1,172 devices, now 1,461), so a settling run on transistors alone takes over an hour a corner and is kept as `make loop-full`. The loop bench costs 22.4 to 24.2 core-minutes a corner in the sign-off run of f9fb3b4, the most at ff, where the settling run's first try stalls and it runs at 10 ps throughout.

The model bench measures every analog block on transistors at the corner (the ring at the three ladder taps of every band, the pump at every trim code and its charge slope near alignment, the detector's reset on-time and WIDE window, the window comparators' trip offsets, the forcing time constants, the bias start, the CK-to-FP and FP-to-FDIV delays, the prescaler's reach from 7.5 to 13.5 GHz, and CLK_OUT's share of the period high on the whole vco block at the lock points of N = 16 and 24) and writes them into the model's parameter file. Parameters left typical (the detector's clock-to-Q, the ring's start and the tap, retime and output delays) are named in its output; halving and doubling all but the tap's delay moved no row at tt (`doc/blocks.md`). It then runs the real-number model around the logic: cold starts at N = 16, 20 and 24, every change of N, a stopped reference, BAND_OVR on a band 0.1% short of the target from either side, BAND_OVR on every band at N = 16 and 24, and a drift into either clamp while locked. Bandwidth (the closed-loop −3 dB frequency, peaking included) and phase margin come from the loop budget at every lock the model made, with the pump current that the locked loop sees (the charge slope near alignment, measured at the lowest and highest code the trim chooses), and the random jitter is an estimate from the ring's impulse sensitivity and the noise of each source (`doc/jitter.md`). It takes 19.9 to 20.0 core-minutes a corner in the sign-off run of f9fb3b4. The logic bench (`doc/logic.md`) runs in Icarus in about a minute.

`.ci/run` prints the minutes and core-minutes of every bench. The clean-clone run of f9fb3b4 took 4,850 s and 470 core-minutes on 8 cores (575 for 6ec1466 on a more loaded machine), still over the 300 core-minutes that would let 2 cores finish within CI's 120 minutes; the table is in the datasheet.

![Loop at tt](doc/plots/lock_tt.png) ![Ring bands at tt](doc/plots/tuning_tt.png)

The plots are written by `tools/plots.py` from the run folders of the ring bench (tt, 0 °C) and the loop bench (tt) of the sign-off run of f5582a5.

## Set-up

The project needs ngspice with the OSDI BSIM-CMG model of the ASAP7 PDK under `$PDK_ROOT/asap7`, xschem, Icarus Verilog, Yosys with `read_slang`, OpenROAD with the stock OpenROAD flow scripts under `$FLOW_HOME`, KLayout's Python module under `$PYTHON_EXE` for the layout plot, Python 3 and the `signoff` command, which judges every row of the specification. A run is signed off only when `signoff run` ends with the line SIGNOFF PASS; SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

`make test`, `make loop-tt` and every bench target install the Python packages of `requirements.txt` themselves and netlist the cells first, so on a fresh machine these two commands do all the set-up:

```
make test
make loop-tt
```

## Use

| Command | What it does |
|---|---|
| `make test` | netlists every cell and runs the tests of the benches' measurement code |
| `make loop-tt` | the whole transistor loop at the typical corner (`signoff sim signoff/fwdclk.toml loop --corner tt`) |
| `make bench-ring CORNER=ss` | one bench at one corner (ring, ring_start, ring_drift, divider, divider_mismatch, latch, bias, pfdcp, output, loop, model, logic, flow) |
| `make logic` | the logic bench: reset, unit testbenches and the logic around the real-number model, in Icarus |
| `make rtl` | synthesises the logic in Yosys (`read_slang`) and fails on a latch |
| `make flow` | the logic through the stock OpenROAD flow for asap7 and its timing at the slow and fast corner (`flow/run.sh`) |
| `make flow-plot` | the flow, then the plot of the routed logic in `doc/plots/flow_routed.png` |
| `make jitter CORNER=tt` | the random jitter estimate with the typical loop at one corner |
| `make loop-full CORNER=tt` | the whole transistor loop settling in one run, about two hours a corner |
| `make sweeps` | the pump mismatch sweep at tt and ss, recorded in `doc/sweeps.md` (the divider mismatch bench runs in the sign-off) |
| `make signoff` | every bench at every corner, judged against the locked limits |
| `make ci` | what CI runs: `.ci/run` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, with the project's ASAP7 device symbols |
| `blocks/` | blocks as SPICE subcircuits over the leaf cells, and the top level `fwdclk.sp` |
| `rtl/` | the logic, synthesisable SystemVerilog, and its Yosys script |
| `flow/` | the OpenROAD flow's configuration, constraints and timing script for the logic |
| `model/` | the real-number model of the analog blocks, the loop budget and the jitter estimate |
| `tb/` | SystemVerilog testbenches of the logic and the model |
| `benches/` | command benches run by `signoff`, and their measurement code |
| `sweeps/` | the configuration of the pump mismatch sweep run outside CI |
| `tools/` | netlist check, synthesis script, plot generator, and the usage recorder and cost table of CI's bench runs |
| `dev/` | development benches and behavioural stand-ins, outside sign-off |
| `doc/` | datasheet, block conventions, logic, jitter estimate, sweeps, review table and design failures |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code; inputs written here are in `tests/cases/` |
