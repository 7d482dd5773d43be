# fwdclk datasheet

fwdclk multiplies a 250 MHz reference by N = 16 to 24 and drives a 4.0 to 6.0 GHz forwarded clock into a 20 fF link-driver load. It is a pre-layout design on the ASAP7 predictive models. Every figure below comes from a schematic simulation in ngspice, with an estimated 0.15 fF on every local net and ideal resistors and capacitors; none comes from an extracted layout, since no block is drawn yet. The SystemVerilog logic, the real-number model and the jitter estimate are not built yet, so the figures that depend on them are missing and listed as pending.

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

The table is filled from the sign-off run named under it. Rows marked pending are listed in `signoff/pending` with their reason and best figure.

## Doubled wire loads

The stretch rows repeat the ring and divider benches with 0.3 fF on every local net, as a stand-in for layout. The figures are in the performance table under the rows ending in `_wire2`.

## Simulation cost

The first divider deck (prescaler, swallow counters, splitter and drive, 260 BSIM-CMG devices, 3.6 GHz at tt and 0 °C) ran 21,348 time points in 236 s on one core of the 2.0 GHz machine used here: 90 time points a second, 3.4 Newton iterations a point and about 11 µs a device evaluation. The whole transistor loop (1,461 devices) simulates about 18 s a nanosecond, so the loop bench settles the loop with a behavioural ring and divider and keeps the transistor run to ten reference cycles.
