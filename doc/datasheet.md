# fwdclk datasheet

fwdclk multiplies a 250 MHz reference by N = 16 to 24 and drives a 4.0 to 6.0 GHz forwarded clock into a 20 fF link-driver load. It is a pre-layout design on the ASAP7 predictive models. Every figure below comes from a schematic simulation in ngspice, with an estimated 0.15 fF on every local net and ideal resistors and capacitors; none comes from an extracted layout, since no block is drawn yet. The start-up, relock, loss-of-lock and false-lock figures come from the real-number model around the SystemVerilog logic, with every block's parameters measured on the schematic at the same corner, and the random jitter is an estimate (`doc/jitter.md`).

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

Each figure is the worst over 0 and 105 °C where the row runs at both, from the schematic. Every figure in this table, the loop table and the model table comes from the whole sign-off run of commit 2c29b5e (`.ci/run` on a clean clone with an empty HOME, `signoff run signoff/fwdclk.toml`, 90 minutes in all, 74 of them for the rows, on 8 cores beside other work, SIGNOFF OPEN). The mismatch figures are listed separately below.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| range_low | at most 4.0 GHz | 1.90 GHz | 1.36 GHz | 2.84 GHz | ring |
| range_high | at least 6.0 GHz | 9.85 GHz | 7.47 GHz | 13.2 GHz | ring |
| band_overlap | at least 8% | 11.6% | 8.19% | 15.2% | ring |
| ring_drift (own row) | at most 5% | 4.76% | 5.24%, missed | 4.83% | ring_drift |
| ring_guard (own row) | at least 20 mV | 41.8 mV | 20.6 mV | 51.9 mV | ring_drift |
| end_band_high (own row, ss) | at least 6.0 GHz | | 7.33 GHz | | ring_drift |
| end_band_low (own row, ff) | at most 4.0 GHz | | | 2.93 GHz | ring_drift |
| divide_all_n | 0 cases | 0 | 0 | 0 | divider |
| divider_wide (own row, 3.4 and 7.0 GHz) | 0 cases | 0 | 0 | 0 | divider |
| divider_toggle (own row, 7.5 GHz) | divides by 4 or 5 | yes | yes | yes | divider |
| divider_overlap (own row) | at most 2 ps | 1.16 ps | 0.98 ps | 1.32 ps | divider |
| mc_loop | at most 2 cycles | 0.67 | 0.86 | 0.55 | divider |
| latch_low | at most 140 mV | 95.3 mV | 80.9 mV | 116.9 mV | latch |
| output_pulse | at least 70 ps | 82.6 ps | 81.0 ps | 82.6 ps | output |
| static_phase | at most 20 ps | 2.15 ps | 3.92 ps | 1.95 ps | pfdcp |
| ref_spur | at most −35 dBc | −79.4 dBc | −83.5 dBc | −74.1 dBc | pfdcp |
| power | at most 20 mW | 0.89 mW | | | loop, transistor run in lock |

The pump current at mid code is 60.9 µA at tt, 48.8 µA at ss and 80.1 µA at ff, and the ring gain at 6 GHz is 5.4, 5.0 and 5.6 GHz/V (pfdcp bench). The reset on-time of the detector is 33.9 ps at tt, 46.6 ps at ss and 26.7 ps at ff (model bench, from UP pulses that outlast their feedback lag), so ss is over the 40 ps budget of the plan.

### Loop

The loop rows come from the loop bench. It finds the band and VCTRL for 6.0 GHz on the transistor ring and trims the pump as the logic does, from the ring's frequency at the V1 and V2 taps of that band. Its settling run keeps bias, detector, pump and filter as transistors with a behavioural ring and divider fitted to the transistor ring at the corner, starts about 150 ps from lock and lasts two filter-zero time constants and at least 96 reference cycles. Its ten-cycle transistor run of the whole IP starts 30 ps from lock. The real-number model, given the bench's pump current, tuning fit and the corner's passive scales, is compared with the settling run cycle by cycle.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| band, VCTRL and pump code for 6.0 GHz | | 11, 0.359 V, 5 | 14, 0.316 V, 9 | 7, 0.386 V, 3 | transistor ring with its loads |
| locked_cycles (lock_typical, lock_corners) | at least 20 | 40 of 96 | 37 of 104 | 47 of 96 | settling run |
| initial_phase_ps (lock_start) | at least 100 ps | 156 ps | 176 ps | 138 ps | settling run |
| model_error_pct (model_agreement) | at most 20% | 5.3% | 5.0% | 6.6% | model against the settling run |
| lock_run_count (own row) | 0 periods | 0 | 0 | 0 | transistor run |
| lock_run_correction (own row) | at least 50% | 80% | 75% | 82% | transistor run |
| power | at most 20 mW | 0.89 mW | | | transistor run, last 8 cycles |

At every corner the error crosses zero after about 15 cycles and undershoots by 31 to 36 ps, then returns at the rate of the filter zero (R C1 of 144 ns at tt, 207 ns at ss), so it stays within 20 ps from cycle 49 to 67.

### Start-up, relock and loop dynamics

The model bench measures every block on the schematic at the corner and runs the real-number model around the logic with those parameters. Bandwidth and phase margin come from the loop budget at every lock the model made over N = 16 to 24. The jitter is an estimate at N = 24 (`doc/jitter.md`).

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| bandwidth_low | at least 4 MHz | 7.03 MHz | 7.18 MHz | 7.28 MHz |
| bandwidth_high | at most 12 MHz | 7.51 MHz | 7.70 MHz | 7.71 MHz |
| phase_margin | at least 50° | 62.4° | 62.0° | 59.2° |
| jitter | at most 4 ps | 9.9 ps, missed | 11.9 ps, missed | 8.7 ps, missed |
| cold_start | at most 6 µs | 2.60 µs | 2.85 µs | 2.12 µs |
| relock | at most 3 µs | 1.76 µs | 1.80 µs | 1.68 µs |
| relock_pulse | at least 70 ps | 83 ps | 83 ps | 83 ps |
| loss_of_lock | at most 16 periods | 4.2 | 4.2 | 4.3 |
| false_lock | 0 events | 0 | 0 | 0 |

The logic bench (Icarus, no transistor corner) gives 0 failures over 456 checks, both unreachable references ending in their error flags, and no unknown output after reset.

### Mismatch

The divider and the detector and pump mismatch sweeps run outside CI (`make sweeps`) and are recorded in `doc/sweeps.md`.

## Doubled wire loads

The stretch rows repeat the ring and divider benches with 0.3 fF on every local net, as a stand-in for layout. With doubled wire loads the worst fastest-band frequency falls from 7.47 to 6.89 GHz at ss, so the margin on range_high drops from 1.47 to 0.89 GHz; the slowest band barely moves (1.36 GHz at ss), the least band overlap rises from 8.19 to 9.54%, and the divider still counts every N (whole sign-off run, schematic).

## Sign-off table

`signoff` writes a table of every row (`build/signoff/fwdclk/spec/table.md`) at the end of each run; it is not committed, since it changes with every run.

## Simulation cost

The first divider deck (prescaler, swallow counters, splitter and drive, 260 BSIM-CMG devices, 3.6 GHz at tt and 0 °C) ran 21,348 time points in 236 s on one core of the 2.0 GHz machine used here: 90 time points a second, 3.4 Newton iterations a point and about 11 µs a device evaluation. The whole transistor loop simulated about 18 s a nanosecond in its first cut (1,172 devices; the loop now has 1,461), so the loop bench settles the loop with a behavioural ring and divider and keeps the transistor run to ten reference cycles. Alone, the loop bench takes 15 to 16 minutes a corner and the model bench about 7 minutes a corner, each with two ngspice runs at a time. In the whole sign-off run of commit 2c29b5e, beside the other benches and other work on 8 cores, the loop bench took about 42 minutes a corner, the model bench 19 to 21 minutes, the rows 74 minutes, the three planted faults 16 minutes and the whole `.ci/run` 5,421 s.
