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

These are the pins of the analog core (`blocks/fwdclk.sp`). The register port, LOCK and the status registers belong to the logic, which is not built yet.

## Performance

Each figure is the worst over 0 and 105 °C where the row runs at both, from the schematic. Every figure in this table and in the loop table comes from the whole sign-off run (`.ci/run`, `signoff run signoff/fwdclk.toml`, 50 minutes on 8 cores, SIGNOFF OPEN) of the circuits and benches as committed with this datasheet. The mismatch figures are listed separately below.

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
| ref_spur | at most −35 dBc | −79.4 dBc | −83.5 dBc | −74.6 dBc | pfdcp |
| power | at most 20 mW | 0.90 mW | | | loop, transistor run in lock |

The pump current at mid code is 60.9 µA at tt, 48.8 µA at ss and 80.1 µA at ff, and the ring gain at 6 GHz is 5.4, 5.0 and 5.3 GHz/V (pfdcp bench). The reset on-time of the detector is 37 ps at tt and 51 ps at ss, over the 40 ps budget of the plan.

### Loop

The loop rows come from the loop bench's settling run (bias, detector, pump and filter on transistors, ring and divider behavioural and fitted to the transistor ring at the corner, 64 reference cycles) and its ten-cycle transistor run of the whole IP started 30 ps from lock.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| band and VCTRL for 6.0 GHz | | 11, 0.359 V | 14, 0.316 V | 7, 0.386 V | transistor ring with its loads |
| locked_cycles (lock_typical, lock_corners) | at least 20 | 26 | 12, missed | 30 | settling run |
| initial_phase_ps (lock_start) | at least 100 ps | 156 ps | 176 ps | 139 ps | settling run |
| lock_run_count (own row) | 0 periods | 0 | 0 | 0 | transistor run |
| lock_run_correction (own row) | at least 50% | 93% | 84% | 98% | transistor run |
| power | at most 20 mW | 0.90 mW | 0.69 mW | 1.23 mW | transistor run, last 8 cycles |

At every corner the error crosses zero after about 10 cycles and undershoots by 26 to 28 ps, then returns at the rate of the filter zero (R C1 of 144 ns at tt, 207 ns at ss), so at ss the error is back within 20 ps only after about 50 cycles. These figures come from the same sign-off run, and equal those of `signoff sim signoff/fwdclk.toml loop` at each corner.

### Mismatch

The divider and the detector and pump mismatch sweeps run outside CI (`make sweeps`) and are recorded in `doc/sweeps.md`.

## Doubled wire loads

The stretch rows repeat the ring and divider benches with 0.3 fF on every local net, as a stand-in for layout. With doubled wire loads the worst fastest-band frequency falls from 7.47 to 6.89 GHz at ss, so the margin on range_high drops from 1.47 to 0.89 GHz; the slowest band barely moves (1.36 GHz at ss), the least band overlap rises from 8.19 to 9.54%, and the divider still counts every N (whole sign-off run, schematic).

## Sign-off table

`signoff` writes a table of every row (`build/signoff/fwdclk/spec/table.md`) at the end of each run; it is not committed, since it changes with every run.

## Simulation cost

The first divider deck (prescaler, swallow counters, splitter and drive, 260 BSIM-CMG devices, 3.6 GHz at tt and 0 °C) ran 21,348 time points in 236 s on one core of the 2.0 GHz machine used here: 90 time points a second, 3.4 Newton iterations a point and about 11 µs a device evaluation. The whole transistor loop simulated about 18 s a nanosecond in its first cut (1,172 devices; the loop now has 1,461), so the loop bench settles the loop with a behavioural ring and divider and keeps the transistor run to ten reference cycles. The whole sign-off run took 50 minutes on 8 cores.
