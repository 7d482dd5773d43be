# Recorded sweeps

These sweeps are too long for CI and are run with `make sweeps`. Each result names its run and is from the schematic.

## Divider mismatch

The `divider_mismatch` bench is part of sign-off at tt and ss. It draws a threshold offset of 15 mV sigma for each of the 353 devices of the two ring stages, splitter, prescaler, swallow counters and their loads, seeds 1 to 20. CK and CKB carry the prescaler alone, as in the top level, and the splitter is driven from a ring stage. Each seed makes two runs with the same offsets on every device that they share:

- a counting run that writes N through 16 to 24 at 6.6 GHz, then steps the input to 3.6 GHz in one N = 16 period and writes the sequence again, at a 5 ps step;
- an overlap run of the ring stages, splitter and prescaler, 28 cycles at 6.6 GHz and 18 at 3.6 GHz, with a toggle flop on the counters' clock buffer so that the prescaler divides by 4 and 5 in turn, at a 0.5 ps step.

The bench runs two seeds at once.

| Corner | Miscounted cases | Seeds | Sigma | Worst CK/CKB overlap | Run |
|---|---|---|---|---|---|
| ss | 0 | 20 | 15 mV | 2.10 ps (seed 8, 3.6 GHz) | `divider_mismatch` bench, ss, schematic, 31.7 minutes on two workers |
| tt | 0 in 19 seeds | 19 of 20 | 15 mV | 1.52 ps (3.6 GHz) | `divider_mismatch` bench, tt, schematic, stopped by its 40-minute limit with seed 20 unfinished |

At ss the next worst seeds are seed 11 (2.04 ps at 3.6 GHz) and seed 9 (1.94 ps at 3.6 GHz), the same seeds as in the earlier sweep at 3 ps, so the overlap row divider_mismatch_overlap is missed at ss (Design failures, Splitter overlap over the 2 ps budget).

### Cost

| Bench | Before | After |
|---|---|---|
| `divider_mismatch`, a corner | 40 runs of 67 to 190 s, 75 core-minutes at ss and 84 at tt | 20 seeds of 168 to 212 s (counting run 134 to 154 s, overlap run 48 to 60 s), 62.9 core-minutes and 31.7 minutes wall at ss; about 80 core-minutes for 19 seeds at tt, where 5 ps lost convergence in most counting runs (at 10 to 66 ns), which then ran again at 4 ps |
| `divider`, wire = 1 | six runs, one a frequency, 640 to 800 s a point | counting run, overlap run and reach run, 604 s at tt and 0 °C (count at 4 ps after a loss of convergence at 6 ps, overlap 49 s, reach about 100 s) |
| `divider`, wire = 2 | the same six runs, 600 to 630 s a point at tt | counting run at 3.6, 5.0 and 6.6 GHz alone, 158 to 302 s at each corner and temperature |

At doubled wire loads the divider bench prints only the count, because divide_all_n_wire2 is the only row judged there. The reach run is the prescaler reach bench's own deck, called from the divider bench at wire = 1. Every time here is CPU time of one core on a machine shared with other runs.

### Time step of the counting run

A miscount is a whole input cycle, so the counting run needs the FDIV and FP edges to a small share of a cycle. At ss and 0 °C without mismatch, the 3.6 GHz sequence gave the same counts at steps of 3 and 6 ps, and every FP edge moved by 1.9 ps or less. The modulus-control loop delay at 6.6 GHz was 0.795 cycles at 3 ps and 0.808 cycles at 6 ps. Steps of 7 ps and more lost convergence within the first nanosecond, and 6 ps lost it at tt (0 °C, 0.96 ns) and ff (105 °C, 93 ps), so the count starts at 5 ps and a run that loses convergence is run again at 4 ps and then 3 ps. The flat points of the supply after its ramp hold the step near 3 ps until the reset has settled.

### Time step of the overlap

The earlier runs took the overlap from the counting runs at a 3 ps step. At that step the overlap wandered from cycle to cycle (0.2 to 0.9 ps both high at 7.0 GHz, ss, 0 °C), and its worst over a run read low. At 1 ps and 0.5 ps it repeats with the prescaler's state, and the divide-by-5 period gives the largest.

| Input at ss, 0 °C, no mismatch | 3 ps, counting run | 1 ps, overlap run | 0.5 ps, overlap run |
|---|---|---|---|
| 7.0 GHz | 0.91 ps | 1.19 ps | 1.20 ps |
| 6.6 GHz | 1.06 ps | 1.19 ps | 1.21 ps |
| 5.0 GHz | 1.11 ps | 1.14 ps | 1.22 ps |
| 3.6 GHz | 1.23 ps | 1.25 ps | 1.31 ps |
| 3.4 GHz | 1.09 ps | 1.27 ps | 1.34 ps |

Seed 1 at ss and 6.6 GHz gave 1.02 ps over the whole earlier counting run at 3 ps. That run's deck, on the present cells at 1 ps, gives 1.44 to 1.49 ps in each divide-by-5 period and about 1.0 ps in the divide-by-4 periods, and the overlap run gives 1.48 ps at 1 ps and 1.50 ps at 0.5 ps. The overlap run therefore reproduces the counting deck at the same step, and the earlier figures were up to 0.45 ps low. That deck lost convergence at 0.5 ps after about 4.5 ns, once with seed 1 and once without mismatch at 7.0 GHz, so a counting run cannot carry the overlap. The divider bench takes the overlap at 1 ps, which is within 0.09 ps of 0.5 ps against a margin of at least 0.6 ps, and the mismatch bench at 0.5 ps.

### Earlier results

With the 3 ps overlap of the counting runs, the sweep gave 1.48 ps at tt (seed 11, 3.6 GHz, single 1-fin keepers in the splitter) and 1.84 ps at ss (seed 8, 3.6 GHz, stacked keepers), with no miscounted case, at 67 to 190 s a seed and frequency. With single keepers the sweep at ss gave 2.12 ps at its worst seed (seed 11, 3.6 GHz); that seed gave 2.13 ps with the offsets of the ring stages removed and 2.17 ps with offsets on the splitter alone, so the spread came from the splitter.

## Detector and pump mismatch

The pfdcp bench at VLO + 20 mV, VMID and VHI − 20 mV, with a threshold offset drawn for each of the 1003 devices of the detector, pump, dump amplifier, filter comparators and bias, seeds 1 to 20, each block from its own random stream. One seed at one point takes about 50 s on one core here.

Every device of the sweep is drawn as a unit (m = 1), so each draws its own offset. A device drawn with m units in parallel would get a threshold sigma of sigma_vt/√m, which keeps its group's offset variance, and the bench prints the per-unit sigma with the count of devices for each m.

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
