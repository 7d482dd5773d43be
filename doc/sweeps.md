# Recorded sweeps

These sweeps are too long for CI and are run with `make sweeps`. Each result names its run and is from the schematic.

## Divider mismatch

The divider bench at 3.6 and 6.6 GHz, N written through 16 to 24 at each terminal count, with a threshold offset drawn for each of the 297 devices of the drive inverter, splitter, prescaler, swallow counters and their loads, seeds 1 to 20. One seed at one frequency takes 72 to 245 s on one core here, 88 core-minutes a corner in all.

| Corner | Miscounted cases | Seeds | Sigma | Worst CK/CKB overlap | Run |
|---|---|---|---|---|---|
| tt | 0 | 20 | 15 mV | 1.38 ps (seed 3, 3.6 GHz, both high) | `divider_mismatch` bench, tt, schematic, with the splitter of unit devices |
| ss | not run yet | | | | |

The locked rows divide_mismatch, mismatch_seeds and mismatch_sigma stay on the pending list until the sweep runs in CI.
