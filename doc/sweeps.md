# Recorded sweeps

These sweeps are too long for CI and are run with `make sweeps`. Each result names its run and is from the schematic.

## Divider mismatch

The divider bench at 3.6 and 6.6 GHz, N written through 16 to 24 at each terminal count, with a threshold offset drawn for each of the 353 devices of the two ring stages, splitter, prescaler, swallow counters and their loads (341 with the earlier splitter), seeds 1 to 20. The splitter is driven from a ring stage as in the divider bench, and CK and CKB carry the prescaler alone. One seed at one frequency takes 67 to 190 s on one core here, 75 core-minutes at ss and 84 at tt, and the sweep runs on three workers.

| Corner | Miscounted cases | Seeds | Sigma | Worst CK/CKB overlap | Run |
|---|---|---|---|---|---|
| tt | 0 | 20 | 15 mV | 1.48 ps (seed 11, 3.6 GHz) | `divider_mismatch` bench, tt, schematic, 28 minutes on three workers |
| ss | 0 | 20 | 15 mV | 1.84 ps (seed 8, 3.6 GHz) | `divider_mismatch` bench, ss, schematic, 25 minutes on three workers |

The ss row is from the splitter with stacked keepers (attempt 6 of Design failures, Splitter overlap over the 2 ps budget). Seed 8 gives 1.84 ps at 6.6 GHz as well, and the next worst runs are seed 11 at 6.6 GHz (1.83 ps) and seed 9 at 6.6 GHz (1.72 ps). The tt row is from the earlier splitter with single 1-fin keepers, and the sweep at tt has not been run again on the stacked keepers.

With the earlier splitter the sweep at ss gave 2.12 ps at its worst seed (seed 11, 3.6 GHz), over the 2 ps limit, with 2.01 ps for the same seed at 6.6 GHz and 1.82 ps for seed 9 next. That seed gave 2.13 ps with the offsets of the ring stages removed and 2.17 ps with offsets on the splitter alone, so the spread came from the splitter.

The locked rows divide_mismatch, mismatch_seeds and mismatch_sigma stay on the pending list until the sweep runs in CI.

## Detector and pump mismatch

The pfdcp bench at VLO + 20 mV, VMID and VHI − 20 mV, with a threshold offset drawn for each of the 1003 devices of the detector, pump, dump amplifier, filter comparators and bias, seeds 1 to 20, each block from its own random stream. One seed at one point takes about 50 s on one core here.

| Corner | Worst static phase | Worst spur at 6 GHz | Seeds | Run |
|---|---|---|---|---|
| ss | 17.5 ps (seed 13, VHI − 20 mV) | −75.6 dBc (seed 11, VHI − 20 mV) | 20 | `pfdcp_mismatch` bench, ss, schematic, by hand, 17 minutes on three workers |
| tt | 4.9 ps (seed 10, VLO + 20 mV) | −50.7 dBc (seed 9, VMID) | 10 | `pfdcp_mismatch` bench, tt, schematic, by hand, seeds 1 to 10 on one worker, 6-fin reset pull-up |
| tt | 12.9 ps (seed 13, VHI − 20 mV) | −71.1 dBc (seed 19, VMID) | 10 | `pfdcp_mismatch` bench, tt, schematic, by hand, seeds 11 to 20, 9 minutes on three workers |

| Point at ss | Mean | Sigma | Worst |
|---|---|---|---|
| VLO + 20 mV | −0.3 ps | 6.1 ps | +14.5 ps |
| VMID | +0.9 ps | 4.6 ps | +12.0 ps |
| VHI − 20 mV | +5.5 ps | 4.9 ps | +17.5 ps |

The ss rows are from the detector reset with a series pull-up of 3 fins a device (attempt 2 of Design failures, Detector reset on-time over 40 ps at ss). Seed 13 is the worst seed at every point. No seed gives a runt pulse. In the zero-offset periods the lowest DN peak is 0.543 V with 26.1 ps above half the supply (seed 9, VHI − 20 mV), the gate of the DN switch to VCTRL peaks at 0.687 V or more, and the gate of the UP switch falls to 0.039 V or less. At tt seeds 11 to 20 were run on the same reset. Seed 13 is again the worst seed at every point (+11.4, +9.2 and +12.9 ps at VLO + 20 mV, VMID and VHI − 20 mV), the lowest DN peak is 0.649 V with 22.5 ps above half the supply, and the DN switch's gate peaks at 0.727 V or more. The tt rows of seeds 1 to 10 and the paragraph that follows are from the earlier reset with 6 fins (attempt 1 there), which gave 11.2 ps at ss (seed 15, VHI − 20 mV) and −58.6 dBc (seed 18, VLO + 20 mV), with means of +2.7, +1.7 and +2.5 ps and sigmas of 3.8, 3.7 and 4.3 ps at VLO + 20 mV, VMID and VHI − 20 mV.

| Point at tt, seeds 1 to 10 | Mean | Sigma | Worst |
|---|---|---|---|
| VLO + 20 mV | +1.4 ps | 2.1 ps | +4.9 ps |
| VMID | −0.1 ps | 2.5 ps | −3.9 ps |
| VHI − 20 mV | +0.2 ps | 2.3 ps | +4.4 ps |

The ring gain at ss (5.0 GHz/V) came from the V-I converter as it was before the floor filter was added, because the pfdcp ring deck at ss could not start the new converter at the time. The tt run's own ring gain was refused once the bench preset the new converter's nodes, so the tt spur is taken from its largest ripple (127 µV) and the ring gain of the pfdcp bench at tt (11.4 GHz/V). The ring gain enters the spur alone. Seeds 9 and 16 at ss failed their first runs in the switch-delay measurement that the bench then took at every point, and were run again with it left out. That run stopped at its ring gain, so the two seeds' zero-charge offsets and ripple were computed from its saved waves with the bench's own functions (which give seed 13's figures exactly from its own waves). Seed 9 shows a dead zone that the bench does not catch. In its zero-offset periods at ss the DN pulse is a runt (0.375 V peak at VHI − 20 mV, 0.409 V at VMID), and the gate of the DN switch to VCTRL peaks at 0.09 V at VHI − 20 mV, 0.30 V at VMID and 0.41 V at VLO + 20 mV, below half the 0.665 V supply. Seed 4 reaches 0.40 V at VHI − 20 mV, and every other seed more than 0.48 V. The cause is the reset taken from DYN (Design failures, Detector reset on-time over 40 ps at ss).

The first cut gave 17.2 ps at tt and 20.7 ps at ss at its worst seed (seed 14, VLO + 20 mV both times). Its worst seed at ss was run again with the offsets of one device group left out at a time (`pfdcp_mismatch.py --corner ss --seeds 14 --points vlo+20mV --split GROUP`, schematic), before and after the dump amplifier and the detector reset were rebuilt (the latter with the sink gate's resistor at 200 kΩ, attempt 9 of Design failures, Dump amplifier while DN leads; the sweep's attempt 10 gives −3.27 ps for this seed and point).

| Offsets left out | First cut | Rebuilt amplifier and reset |
|---|---|---|
| none | −20.75 ps | −3.80 ps |
| pump (sources, mirrors, trim and steering) | −15.86 ps | −3.12 ps |
| dump amplifier | −9.56 ps | −2.00 ps |
| detector | −18.52 ps | |
| filter comparators | −20.75 ps | |
| bias | −23.63 ps | |

In the first cut the amplifier's offsets carried 11.2 ps of the seed's error and the pump's 4.9 ps. The DC UP/DN mismatch times the on-time (5.3% of 46.6 ps) explains only about 2.5 ps. In the rebuilt design a 10.8 mV offset of DMP at VLO + 20 mV moves the zero-charge offset by only 1.55 ps at ss, so the first cut's amplifier error came mostly from its slow loop, not from its static offset.
