# Recorded sweeps

These sweeps are too long for CI and are run with `make sweeps`. Each result names its run and is from the schematic.

## Divider mismatch

The divider bench at 3.6 and 6.6 GHz, N written through 16 to 24 at each terminal count, with a threshold offset drawn for each of the 341 devices of the two ring stages, splitter, prescaler, swallow counters and their loads, seeds 1 to 20. The splitter is driven from a ring stage as in the divider bench, and CK and CKB carry the prescaler alone. One seed at one frequency takes 67 to 142 s on one core here, about 67 core-minutes a corner, and the sweep runs on three workers.

| Corner | Miscounted cases | Seeds | Sigma | Worst CK/CKB overlap | Run |
|---|---|---|---|---|---|
| ss | 0 | 20 | 15 mV | 2.12 ps (seed 11, 3.6 GHz), over the 2 ps limit | `divider_mismatch` bench, ss, schematic, 24 minutes on three workers |

At ss seed 11 is also the worst seed at 6.6 GHz (2.01 ps), and the next worst is seed 9 with 1.82 ps. The same seed gives 2.13 ps with the offsets of the ring stages removed and 2.17 ps with offsets on the splitter alone, so the spread comes from the splitter (see the design failures, Splitter overlap over the 2 ps budget).

The locked rows divide_mismatch, mismatch_seeds and mismatch_sigma stay on the pending list until the sweep runs in CI.

## Detector and pump mismatch

The pfdcp bench at VLO + 20 mV, VMID and VHI − 20 mV, with a threshold offset drawn for each of the 843 devices of the detector, pump, filter comparators and bias, seeds 1 to 20, each block from its own random stream. It takes 24 minutes on two workers at tt, 48 core-minutes a corner.

| Corner | Worst static phase | Worst spur at 6 GHz | Seeds | Run |
|---|---|---|---|---|
| tt | 17.2 ps (seed 14, VLO + 20 mV) | −72.4 dBc (seed 19, VHI − 20 mV) | 20 | `pfdcp_mismatch` bench, tt, schematic |
| ss | 20.7 ps (seed 14, VLO + 20 mV), over the 20 ps limit | −81.2 dBc | 20 | `pfdcp_mismatch` bench, ss, schematic, 33 minutes on two workers |

| Point at tt | Mean | Sigma | Worst |
|---|---|---|---|
| VLO + 20 mV | −1.9 ps | 7.9 ps | −17.2 ps |
| VMID | −1.4 ps | 4.8 ps | −8.3 ps |
| VHI − 20 mV | +2.7 ps | 4.7 ps | +11.1 ps |

| Point at ss | Mean | Sigma | Worst |
|---|---|---|---|
| VLO + 20 mV | −3.4 ps | 9.0 ps | −20.7 ps |
| VMID | −1.8 ps | 5.9 ps | −11.1 ps |
| VHI − 20 mV | +3.5 ps | 6.0 ps | +14.0 ps |

At ss one seed of twenty misses the 20 ps limit at VLO + 20 mV, where the DN side works nearest its headroom. The 20 ps limit holds at tt, but three sigma at VLO + 20 mV is about 24 ps, so the plan's budget of 12 ps at three sigma is not met, and another seed set could miss the limit. The DC mismatch of the UP and DN currents (5.3% rms with 32 source-bias replicas) explains little of the spread at VLO + 20 mV; the DN side near its headroom and the dump amplifier's offset at the low end have not been examined yet.
