# fwdclk datasheet

fwdclk multiplies a 250 MHz reference by N = 16 to 24 and drives a 4.0 to 6.0 GHz forwarded clock into a 20 fF link-driver load. It is a pre-layout design on the ASAP7 predictive models. Every figure below comes from a schematic simulation in ngspice, with an estimated 0.15 fF on every local net and ideal resistors and capacitors; none comes from an extracted layout, since no analog block is drawn yet. Only the logic is laid out, by the stock OpenROAD flow, and its timing rows come from that routed layout. The start-up, relock, loss-of-lock and false-lock figures come from the real-number model around the SystemVerilog logic, with every block's parameters measured on the schematic at the same corner, and the random jitter is an estimate (`doc/jitter.md`).

## Operating conditions

| Quantity | Min | Typ | Max |
|---|---|---|---|
| supply VDD | 0.665 V | 0.70 V | 0.735 V |
| junction temperature | 0 °C | 25 °C | 105 °C |
| reference frequency | | 250 MHz | |
| divide ratio N | 16 | | 24 |
| output load | | 20 fF | |

The corners are tt (0.70 V, 25 °C), ss (0.665 V, 105 °C, resistors and capacitors +20%) and ff (0.735 V, 0 °C, resistors and capacitors −20%). The ring, divider and latch rows also run at 0 and 105 °C at each corner.

## Pins

| Pin | Direction | Function |
|---|---|---|
| REF | in | 250 MHz reference |
| EN | in | enables bias and ring; the retime flop is cleared while EN is low |
| BAND3 to BAND0 | in | band code, 0 slowest, 15 fastest |
| TRIM4 to TRIM0 | in | pump code, Icp = Iu (24 + TRIM) |
| NB2 to NB0, NA1, NA0 | in | divide ratio N = 4B + A, B from 4 to 6 and A from 0 to 3 |
| FORCE, SEL1, SEL0 | in | force VCTRL and VZ to V1, VMID or V2 of the clamp window |
| DUMP | in | steers both pump currents to the dump node |
| WCLR | in | clears the WIDE flag |
| OUTEN, BYPASS | in | output enable (retimed on the falling edge of the ring clock) and reference bypass |
| CLK_OUT | out | forwarded clock into 20 fF |
| FDIV, FP | out | divider output and prescaler output, for the logic |
| WIDE, HOLDUP, HOLDDN | out | detector width flag and clamp holds, for the logic |
| VCTRL | analog | control voltage, for test |
| VDD, VSS | supply | |

These are the pins of the analog core (`blocks/fwdclk.sp`). The register port, LOCK and the status registers belong to the logic (`rtl/fwdclk_logic.sv`, described in `doc/logic.md`), which drives the control pins above.

## Performance

Each figure is the worst over 0 and 105 °C where the row runs at both, from the schematic. Every figure in this table, the loop table, the model table and the logic implementation table comes from the sign-off rows of `.ci/run` on a clean clone of commit f9fb3b4 with an empty HOME (`signoff run signoff/fwdclk.toml`, rows 3,605 s on 8 cores), after the tap change of d976488, which ended SIGNOFF OPEN with every failure on `signoff/pending`. The output rows equal the `signoff sim` runs of d976488.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| range_low | at most 4.0 GHz | 1.82 GHz | 1.32 GHz | 2.69 GHz | ring |
| range_high | at least 6.0 GHz | 9.75 GHz | 7.43 GHz | 13.0 GHz | ring |
| band_overlap | at least 8% | 13.0% | 8.85% | 17.2% | ring |
| ring_drift (own row) | at most 5% | 4.24% | 4.85% | 4.65% | ring_drift |
| ring_guard (own row) | at least 20 mV | 55.6 mV | 33.3 mV | 65.3 mV | ring_drift |
| end_band_high (own row, ss) | at least 6.0 GHz | | 7.29 GHz | | ring_drift |
| end_band_low (own row, ff) | at most 4.0 GHz | | | 2.84 GHz | ring_drift |
| ring_start (own row, start error at the first band count) | at most 0.5% | 0.048% | 0.075% | 0.059% | ring_start |
| divide_all_n | 0 cases | 0 | 0 | 0 | divider |
| divider_wide (own row, 3.4 and 7.0 GHz) | 0 cases | 0 | 0 | 0 | divider |
| divider_toggle (own row, 7.5 GHz) | divides by 4 or 5 | yes | yes | yes | divider |
| divider_overlap (own row, 1 ps step) | at most 2 ps | 1.29 ps | 1.62 ps | 1.14 ps | divider |
| mc_loop | at most 2 cycles | 0.68 | 0.86 | 0.55 | divider |
| divide_mismatch | 0 cases | 0 | 0 | | divider_mismatch, 20 seeds at 15 mV |
| divider_mismatch_overlap (own row, 1 ps step, crossings from a cubic) | at most 2 ps | 1.51 ps | 2.09 ps, missed | | divider_mismatch |
| latch_low | at most 140 mV | 89.9 mV | 76.7 mV | 109.9 mV | latch |
| latch_overlap (own row) | at least 3 ps | 4.66 ps | 5.97 ps | 3.79 ps | latch |
| output_pulse | at least 70 ps | 79.4 ps | 79.8 ps | 78.6 ps | output |
| output_steady_pulse (own row, steady running at 4.0 and 6.0 GHz) | at least 70 ps | 82.9 ps | 82.2 ps | 83.2 ps | output |
| output_duty (own row, CLK_OUT high time from half the period) | at most 3 points | 0.18 | 0.62 | 0.18 | output |
| static_phase | at most 20 ps | 3.75 ps | 4.44 ps | 3.26 ps | pfdcp |
| ref_spur | at most −35 dBc | −79.3 dBc | −85.6 dBc | −69.3 dBc | pfdcp |
| pfd_reset_on (own row) | at most 40 ps | 28.1 ps | 38.2 ps | 22.4 ps | pfdcp |
| pfd_dead_zone (own row) | above 0 ps | 19.3 ps | 25.9 ps | 15.5 ps | pfdcp |
| dump_dn_first (own row) | at most 20 mV | 6.0 mV | 10.2 mV | 10.3 mV | pfdcp |
| pump_current_r (own row) | 146 to 219 mV | 182.5 mV | 175.7 mV | 191.9 mV | bias |
| power | at most 20 mW | 2.55 mW | | | loop, transistor run in lock |

The pump current at mid code is 60.8 µA at tt, 48.8 µA at ss and 80.0 µA at ff (bias bench), and the ring gain at 6 GHz is 5.6, 5.2 and 5.9 GHz/V (pfdcp bench). The prescaler divides correctly up to 13.5 GHz at tt and ff and up to 10.5 GHz at ss, where it drops edges at 12.0 GHz and stops at 13.5 GHz, against fastest bands of 9.9, 7.4 and 13.4 GHz (model bench at the corner's own temperature, schematic). The ring is within 0.5% of its settled frequency 144 to 169 ns after EN at tt, 240 to 299 ns at ss and 84 to 94 ns at ff (ring_start bench of the clean-clone run of fcbf690, which ran the ring from EN), against a bias wait of 256 ns and a first band count 368 ns after EN. The ring_start bench now runs the converter alone from EN and reads the first band count from three four-period stretches of the ring, at the start, middle and end of the count, each joined to the converter 3 ns ahead and weighted 1, 4, 1 (Simpson's rule); on earlier whole-count runs at five points this weighting gave the full count within 0.005%.

The output rows come from the output bench, which runs the whole vco block with the prescaler on CK and CKB and the retime flop and output buffer on OCK into 20 fF. In steady running at the band the logic's search takes and VCTRL solved to 4.0 and 6.0 GHz (8 ns read at 1 ps steps), CLK_OUT is 50.02 and 50.18% high at tt, 50.30 and 50.62% at ss and 49.82 and 49.96% at ff, with RING1 within 0.7 points of 50%. The OUT_EN sweep at 32 phases of the ring clock, the bypass pulses and the handovers at the reference edge run with the ring at 24 1/16 times the reference, and each of four ring stops with the output enabled, a quarter period apart, is a run of its own in which EN falls. The last pulse before a stop is the shortest half-period at every corner. The output bench does not run the other temperature of each corner; by hand at ss 0 °C and ff 105 °C CLK_OUT was 50.55 and 49.89% high at 6.0 GHz (schematic).

### Loop

The loop rows come from the loop bench. It finds the band and VCTRL for 6.0 GHz on the transistor ring and trims the pump with the logic's rule, from the whole FP edges that the ring's frequencies at the V1 and V2 taps of that band give over the count window. Its settling run keeps bias, detector, pump and filter as transistors with a behavioural ring and divider fitted to the transistor ring at the corner, starts about 150 ps from lock and lasts two filter-zero time constants and at least 96 reference cycles. Its time step is held near 10 ps within 150 ps of every detector edge and may grow to 50 ps between them; at ff that run stalls at a REF edge and the bench runs it again at 10 ps throughout. Its ten-cycle transistor run of the whole IP starts 30 ps from lock. The real-number model, given the bench's pump current, the pump's charge slope near alignment and its span (measured at the bench's trim and lock VCTRL), the tuning fit, the settling run's reset on-time and the corner's passive scales, is compared cycle by cycle with the settling run and with the ten-cycle transistor run. The filter's parasitic capacitance, the detector's clock-to-Q and the FP and FDIV delays stay typical; the comparison with the settling run rerun with each moved (capacitance ×0.5 and ×1.5, the others ×2) gave 4.45 to 4.78% at tt against 4.56%, and moved it by at most 0.34 points at ss and 0.11 at ff.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| band, VCTRL and pump code for 6.0 GHz | | 11, 0.376 V, 4 | 14, 0.325 V, 8 | 7, 0.410 V, 2 | transistor ring with its loads |
| pump charge slope near alignment over DC current | | 1.101 | 1.075 | 0.997 | pump at the bench's trim and lock VCTRL |
| locked_cycles (lock_typical, lock_corners) | at least 20 | 50 | 46 | 55 | settling run |
| initial_phase_ps (lock_start) | at least 100 ps | 147 ps | 170 ps | 125 ps | settling run |
| model_error_pct (model_agreement) | at most 20% | 4.6% | 4.3% | 6.1% | model against the settling run |
| model_error_small_pct (model_agreement_small, own row) | at most 20% | 6.8% | 9.2% | 7.7% | model against the transistor run from 30 ps |
| lock_run_count (own row) | 0 periods | 0 | 0 | 0 | transistor run |
| lock_run_correction (own row) | at least 50% | 84% | 80% | 88% | transistor run |
| power | at most 20 mW | 2.55 mW | 1.93 mW | 3.47 mW | transistor run, last 8 cycles |

Every deck with the transistor ring presets the V-I converter's filter and amplifier nodes from the converter's own operating point at the deck's VCTRL, because its floor filter takes over 100 ns to settle from power-up.

### Start-up, relock and loop dynamics

The model bench measures every block on the schematic at the corner and runs the real-number model around the logic with those parameters: the prescaler's reach and the share of edges it counts above it, the comparators' trip offsets, the forcing time constants and the CK-to-FP and FP-to-FDIV delays are among them (`doc/blocks.md` lists each parameter and its run). Bandwidth and phase margin come from the loop budget at every lock the model made over N = 16 to 24. Bandwidth is the closed-loop −3 dB frequency, peaking included, and the budget takes half a reference period of sampling delay. The pump current in the budget is the one the locked loop sees: the slope of the charge per reference period against the detector's lag within 6 ps of alignment, measured at the corner at the lowest and highest code the trim chooses over N, taken on a straight line between them. It is 0.97 to 1.08 times the DC current at those codes at tt, ss and ff, and the model's pump carries the same gain over the first few ps of lag. The model's output clock is high for the share of the period that the whole vco block gives at the corner, measured at the lock points of N = 16 and 24 and taken on a straight line between them, so relock_pulse follows the transistors' duty. The jitter is an estimate at N = 24 (`doc/jitter.md`). By source at the typical lock (`model/jitter.py`, typical loop, run on the same ring and converter cells with the detector before d6e4764) the estimate is 3.04 ps at tt (stages 1.95, V-I converter 2.27, pump 0.26, resistor 0.48, detector and divider 0.08 ps), 3.18 ps at ss (2.18, 2.23, 0.25, 0.54, 0.09) and 3.56 ps at ff (1.99, 2.90, 0.28, 0.46, 0.07). No corner meets the 3 ps stretch row. The false-lock figure includes BAND_OVR on every band at N = 16 and 24, which the logic refuses with ERR[4] when the band is more than one above the searched one.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| bandwidth_low | at least 4 MHz | 7.54 MHz | 7.84 MHz | 7.16 MHz |
| bandwidth_high | at most 12 MHz | 8.08 MHz | 8.30 MHz | 7.64 MHz |
| phase_margin | at least 50° | 62.2° | 61.3° | 59.0° |
| loop_gain_aim (own row, loop gain in lock against the trim's aim) | within ±20% | +10.2% | +11.3% | −4.4% |
| jitter | at most 4 ps | 3.59 ps | 3.89 ps | 3.92 ps |
| cold_start | at most 6 µs | 2.67 µs | 2.88 µs | 2.29 µs |
| relock | at most 3 µs | 1.80 µs | 1.85 µs | 1.90 µs |
| relock_pulse | at least 70 ps | 82.7 ps | 82.1 ps | 83.0 ps |
| loss_of_lock | at most 16 periods | 4.2 | 4.2 | 4.2 |
| false_lock | 0 events | 0 | 0 | 0 |

The logic bench (Icarus, no transistor corner) gives 0 failures, both unreachable references ending in their error flags, and no unknown output after reset.

### Mismatch

The divider mismatch bench runs in the sign-off at tt and ss, 20 fixed seeds with 15 mV threshold sigma on every device: no miscounted case at either corner, and a worst CK/CKB overlap of 1.51 ps at tt and 2.09 ps at ss (seed 8, 3.6 GHz) against 2 ps, which is listed in `signoff/pending`. The overlap run takes a 1 ps step and reads each clock's crossings from a cubic through four samples, within 0.015 ps of a 0.5 ps step seed by seed. The detector and pump mismatch sweep runs outside CI (`make sweeps`) and is recorded in `doc/sweeps.md`.

## Logic implementation

The logic goes through the stock OpenROAD flow for asap7 (`flow/run.sh`, described in `doc/logic.md`) and is timed after routing with its extracted parasitics, at the slow and at the fast corner of the standard cells, with a 5% derate early and late. The figures come from the flow bench of the same sign-off run, on the routed layout of the logic, the only drawn part of fwdclk. With the derate left out of the constraints (fault sdc_derate_lost) the bench reads 0% and flow_derate fails.

| Row | Limit | Slow corner | Fast corner |
|---|---|---|---|
| flow_setup | at least 0 ps | 40.1 ps | 116.6 ps |
| flow_hold | at least 0 ps | 54.3 ps | 19.8 ps |
| flow_derate | at least 5% | 5.0% | 5.0% |
| flow_route | 0 violations | 0 | |

The block holds 2,858 standard cells (325 µm² of cells on a 707 µm² core). At the slow corner the least setup slack is on RST_N into the FDIV registers, under its 1 ns bound from the pin, with the FP edge counters at 2 GHz 1 ps behind. The least hold slack is in the FDIV domain at the fast corner, close to the 20 ps hold margin that the flow repairs to.

![Routed logic](plots/flow_routed.png)

## Doubled wire loads

The stretch rows repeat the ring and divider benches with 0.3 fF on every local net, as a stand-in for layout. With doubled wire loads the worst fastest-band frequency falls from 7.43 to 6.85 GHz at ss, the least band overlap rises from 8.85 to 10.3%, and the divider still counts every N (sign-off rows of the run of f9fb3b4, schematic).

## Sign-off table

`signoff` writes a table of every row (`build/signoff/fwdclk/spec/table.md`) at the end of each run; it is not committed, since it changes with every run.

## Simulation cost

Each bench run records its wall time and the CPU time of all it started (`tools/usage.py`, which signoff runs in front of every bench command), and `.ci/run` prints the sum by bench (`tools/costs.py`) and the CPU time of the whole run. The clean-clone run of f9fb3b4 on 8 cores took 4,850 s and 470 core-minutes in all (575 in the run of 6ec1466, 450 in that of 569fe1c and 418 in that of 47c26ce), against a budget of 300 core-minutes and an aim of 220, which is what 2 cores finish within CI's 120 minutes. It does not fit there yet. The output bench, now on the whole vco block, costs 53.5 core-minutes against 19.2, and the model bench's two output-duty runs add about 3 a corner. Benches that did not change cost 15 to 30% less than in the run of 6ec1466 (divider 50.4 against 76.7, divider mismatch 87.8 against 120.4), so the machine's load moved them more than the changes did. The CPU time of a bench moves with the machine's load by 10 to 30% from run to run.

| Bench | Runs | Run minutes | Core-minutes |
|---|---|---|---|
| divider_mismatch (tt and ss, 20 seeds each, one ngspice run at a time) | 2 | 102.2 | 87.8 |
| loop | 3 | 55.5 | 69.1 |
| model | 3 | 41.9 | 59.8 |
| output | 3 | 64.7 | 53.5 |
| divider | 12 | 50.7 | 50.4 |
| ring | 12 | 29.5 | 27.1 |
| pfdcp | 3 | 23.0 | 22.0 |
| ring_drift | 3 | 10.3 | 10.3 |
| flow | 1 | 10.2 | 7.7 |
| ring_start | 6 | 5.7 | 5.7 |
| latch | 6 | 3.0 | 3.0 |
| logic | 1 | 1.3 | 0.9 |
| bias | 3 | 0.2 | 0.2 |
| fault bias_resistor_half (model bench at three corners) | 3 | 31.0 | 59.3 |
| fault sdc_derate_lost (flow bench) | 1 | 8.5 | 8.5 |
| fault latch_load_fins | 6 | 2.0 | 2.0 |
| fault lock_hold_ignored | 1 | 1.2 | 1.2 |

The divider bench no longer runs the prescaler reach note (60.6 core-minutes against 67.4), since the model bench measures the reach at each corner. Drawing the pump, bias and filter comparators with m= ran the pfdcp and loop benches at tt in 0.46 and 0.54 of their CPU time with every row met, but lost two operating points of the model bench, so those blocks keep their unit devices (`doc/failures.md`).

The devices set the cost: about 11 µs a BSIM-CMG evaluation and 3.4 Newton iterations a time point, so the divider deck (about 300 devices) runs about 90 time points a second and the whole IP (1,461 devices) about 18 s a nanosecond. The ring, ring_start and ring_drift benches step the band code through one deck instead of a run a band and find their operating point by source stepping, ring_start reads its count from three short stretches, the divider benches step the input frequency and N through one counting run, and the model bench's band runs skip fewer periods; each shortened deck was checked against the longer one at the same corner (doc/sweeps.md, doc/blocks.md and the benches' comments). What is left is recorded with its attempts in doc/failures.md.
