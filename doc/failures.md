# Design failures

Each entry gives what failed, its cause and the fix. Figures name their run.

## Loop bench too slow at a 2 ps time step

The whole transistor loop (1,172 BSIM-CMG devices, 3,014 circuit equations) ran 25 time points a second at tt with the time step capped at 2 ps, so a 90-cycle settling run would have taken more than two hours a corner. The cost is in the device evaluations: about 3.5 Newton iterations a point and about 12 µs a device evaluation on this machine, measured with `rusage` on the first nanosecond of the open-loop deck. The cap was raised to 1/50 of the 6 GHz ring period (3.3 ps), 50 steps a cycle being enough for frequency and phase, and the settling run was cut from 90 to 60 reference cycles after the pump is released. With the pump current (61 µA) and ring gain (6.97 GHz/V) of the pfdcp bench at tt, the loop's unity-gain frequency is about 8.5 MHz, a time constant of about five reference periods.

## Whole transistor loop over 30 minutes a corner

Even at 3.3 ps the whole transistor loop simulates about 18 s a nanosecond at tt on one core of this machine: the 20 ns open-loop run took 6 minutes, so a settling run of 60 reference cycles takes well over an hour a corner. The specification allows two runs in its place where the transistor loop would take over 30 minutes, so the loop bench now settles the loop with a behavioural ring and divider fitted to the transistor ring at the corner, and shows the count and the sign of the correction in ten reference cycles on transistors started 30 ps from lock. The one-run transistor settling stays as `make loop-full`.

## Settling run stopped at the first feedback edge

The first settling deck drove FB from a B-source with a sharp time-dependent edge, and ngspice stopped at the first FB edge with "timestep too small" (trouble reported at the EN node) with trap at a 20 ps step, with or without the pfdcp bench's shunt and charge tolerance, and with the edge slowed tenfold. The same deck with a PULSE source on FB passed, because ngspice restarts its integration at a source's breakpoints. Detector edges before the bias block had started failed the same way. Trap at 3.3 ps and gear at 10 ps both passed the edge, and trap at 20 ps with damping (xmu = 0.4) did not. The fix is a FB source that is a sine squared by the bench driver, held low until 24 ns, and gear at a 10 ps step, a third of the cost of trap at 3.3 ps.

## Settling run started 1.16 ns from lock

The sine of the behavioural divider had a quarter-period phase term left over from the sharp-edged source, so FB crossed a quarter period late and the run started 1,160 ps from lock. The term was removed and the run was repeated.

## Settling run too short for the filter zero's tail

With 48 reference cycles after the release and a 177 ps start, the settling run at tt gave only 9 locked cycles: the phase error crossed zero after 10 cycles, undershot to −29 ps and returned at the time constant of the filter zero (R C1 = 144 ns, about 40 cycles), reaching −17 ps at the end. The run was lengthened to 64 cycles and the reference offset was set so that the start error is near 150 ps, because the sine-driven FB crosses about 27 ps later than a PWL edge through the same driver.

## Start error 10 ps short

The placement of the reference counted the half of its 20 ps edge twice, so a run set for 30 ps started at 18 ps. The latency is now taken whole from the reference's first edge after power-up.

## Splitter overlap over the 2 ps budget

Driven from a sine through one inverter at 6.6 GHz and tt, the first splitter left CK and CKB both low for 2.63 ps with matched devices, and 3.59 ps at the worst of six seeds with 15 mV on the splitter and drive devices, beyond the latch's own 3.1 ps tolerance. The inverter that pulls the CKB path low had two fins, so that path was slower on its falling edge than the CK path through the pass gate, and the skew spread with the offsets of the five or so devices on each path. Three fixes were tried on a splitter-and-prescaler deck with mismatch on splitter and drive devices only.

| Attempt | Change | Result |
|---|---|---|
| 1 | CKB-path pull-down from 2 to 3 fins | 0.37 ps matched; 1.96 ps at the worst of 20 seeds, too near 2 ps |
| 2 | attempt 1 and keepers from 1 to 2 fins | 1.92 ps at the worst of 20 seeds, no real gain, dropped |
| 3 | attempt 1 and every device on the skew paths split into repeated unit devices | 0.94 ps at the worst of 20 seeds at tt; 1.39 ps at the worst of 10 seeds at ss |

Attempt 3 was kept. The splitter's input inverter is unchanged, so the ring sees the same load.

With the latch clock devices at 5 fins and the splitter driven from a ring stage, the divider mismatch sweep at ss gave 2.12 ps at its worst seed (seed 11, 3.6 GHz), against 0.97 to 1.09 ps without mismatch. Seed 11 was rerun at 3.6 GHz and ss with groups of offsets left out (divider deck, schematic): 2.13 ps without the ring stages' offsets, 2.17 ps with the splitter's offsets alone, 2.14 ps without the input inverter's (N1, N2), 1.96 ps without the keepers' (N34 to N37) and 1.96 ps without the pass gate's (N19 to N24). The spread is the splitter's own, and the single 1-fin keepers and pass-gate devices carry the largest share because they are not split. Attempts 4 and 5 were tried on seed 11 alone, on a copy of the netlist, and attempt 6 is attempt 5 drawn in the cell.

| Attempt | Change | Result at ss |
|---|---|---|
| 4 | pass-gate devices N19 to N24 and keepers N34 to N37 each replaced by two parallel branches of two 1-fin devices in series (l = 20 nm, rvt), the rest as attempt 3 | seed 11 at 3.6 GHz 3.78 ps: the stacked pass gate slows the CK path |
| 5 | keepers N34 to N37 alone replaced as in attempt 4, pass gate as attempt 3 | seed 11 at 3.6 GHz 1.60 ps; 1.08 ps without mismatch against 0.98 ps for attempt 3; seed 9 at 3.6 GHz 1.66 ps against 1.82 ps |
| 6 | attempt 5 in the schematic: each keeper of attempt 3 as two parallel branches of two 1-fin devices in series (l = 20 nm, rvt; CK pull-up N34 to N37 and pull-down N38 to N41 gated by CKB, CKB pull-up N42 to N45 and pull-down N46 to N49 gated by CK), 0.15 fF × wire on each of the eight stack nodes, every other device as attempt 3 | whole sweep (20 seeds, 353 devices drawn): no miscounted case, 1.84 ps at the worst seed (seed 8, 3.6 GHz), seed 11 1.61 ps at 3.6 GHz and 1.83 ps at 6.6 GHz (`divider_mismatch` bench, ss, schematic) |

Attempt 6 is in the cells. Its stacked keepers are weaker than one fin, so the overlap without mismatch moves as well. Without mismatch the divider bench gives 0.97 and 1.26 ps at tt, 1.23 and 1.41 ps at ss and 0.78 and 1.11 ps at ff, at 0 and 105 °C, against 0.75 and 1.22, 0.97 and 1.09 and 0.81 and 1.37 ps for attempt 3, with every N counted, the loop delay at most 0.85 cycles and the prescaler dividing at 7.5 GHz (`divider --at wire=1` at each corner, schematic). The latch bench does not use the splitter and still gives 3.79 ps of overlap tolerance at ff (0 °C, schematic). The sweep at tt and the ring bench have not been run on it.

These overlaps were read from the counting runs at a 3 ps step, which reads the overlap low and lets it wander from cycle to cycle (Recorded sweeps, Divider mismatch). At a 0.5 ps step the largest overlap falls in the divide-by-5 period, and the sweep at ss on attempt 6 gives 2.10 ps at its worst seed (seed 8, 3.6 GHz; 2.00 ps at 6.6 GHz), 2.04 ps for seed 11 and 1.94 ps for seed 9, with no miscounted case (`divider_mismatch` bench, ss, schematic). The order of the worst seeds is that of the 3 ps sweep, about 0.26 ps higher. The row is missed again at ss. No attempt has been made on the splitter since attempt 6.

## Ring drift over supply and temperature

The first ring drifted 33.7% at tt (band 11 at VHI over 0.665 to 0.735 V and 0 to 105 °C, ring_drift bench), and a band locked at 0.735 V needed a VCTRL 341 mV outside the clamp window at 0.665 V. The V-I converter put VCTRL on an lvt gate, so at a ratiometric tap its current rose much faster than VDD, and an unstarved fixed inverter carried 60 to 75% of each stage's current: band 10 at VMID went from 5.21 to 6.47 GHz between 0.665 and 0.735 V and fell 6 to 9% from 0 to 105 °C.

| Attempt | Change | Worst spread at one tap |
|---|---|---|
| 1 | amplifier-driven V-I (VCTRL held across a resistor, a floor of half VDD), fixed inverter removed, 52 nm rvt switches | 25.6% (band 11, VMID): the starving devices sat in triode, so the ring was not current-limited |
| 2 | 20 nm lvt switches, wider starving devices | 6.8, 8.1 and 9.5% at VLO, VMID and VHI: at a fixed current the ring slows 0.5 to 3.2% as VDD rises, so a current proportional to VDD overshoots |
| 3 | floor current from a self-biased slvt diode near its zero-temperature-coefficient point | band 11 within 3.2%, but the stage capacitance fell from about 34 to 9 fF and band 15 ran at 13.6 to 17 GHz with 7.9% |
| 4 | 52 nm switches for more capacitance | band 15 at 9.3 to 11.5%, from temperature |
| 5 | 20 nm lvt switches, starving devices of 320 and 640 fins, a fixed 12 fF load a stage, 60 kΩ start-up resistor | 4.76% (band 15 at V2), guard 41.8 mV |

Attempt 5 was kept; a 120 kΩ start-up resistor was also tried and made band 11 at VLO worse. The margin on the 5% drift row is thin at tt, and the converter now takes about 3.4 ns to start after power-up. The quiet converter of the random-jitter entry below (attempt 8 there) is now in the cells. It gives 4.24%, 4.85% and 4.71% at tt, ss and ff with a guard of at least 33.6 mV (ring_drift bench, schematic), so the row is met at every corner.

## Pump and comparators under mismatch

With 15 mV of threshold offset on every detector, pump, comparator and bias device (pfdcp_mismatch bench, tt, 20 seeds), the first cut failed in three ways, each fixed at its cause.

| Attempt | Cause found | Fix | Result |
|---|---|---|---|
| 1 | comparator offset: 7 of 20 seeds raised HOLDUP 20 mV below VHI or HOLDDN 20 mV above VLO, or left the dump amplifier unsettled; the comparator alone showed 28 mV sigma over 60 seeds | comparator input devices split into 16 single fins a side, loads into single fins | 8.6 mV sigma at tt and 8.7 mV at ss, so the 20 mV guard holds at three sigma with the 6 mV hysteresis; the plan's 5 mV would need about 2.5 times the fins |
| 2 | bias spread: the pump current ranged from 32 to 119 µA over the seeds, and low-bias seeds left the dump amplifier unable to hold its node (−29 ps at VLO + 20 mV) | amplifier, loads, mirrors and diodes of the V/R reference split into single fins of the same total size | pump current 55 ± 8.7 µA |
| 3 | UP/DN mismatch of 12.6% rms (22% worst) from 8 source-bias replicas gave 21.5 ps at VLO + 20 mV | 32 source-bias replicas | 5.3% rms (12% worst); worst static phase 17.2 ps, worst spur −72.4 dBc |

A slow dump amplifier on a low-bias seed still moved its node 2.7 mV/ns after 5 ns, so the bench settles such a seed again from where it stopped, up to three times.

At ss the sweep then gave 20.7 ps at its worst seed (seed 14, VLO + 20 mV), over the 20 ps limit. Run again with the offsets of one device group left out at a time, that seed gave −9.56 ps without the dump amplifier's offsets and −15.86 ps without the pump's (the whole split is in Recorded sweeps, Detector and pump mismatch), so the fix went into the amplifier.

| Attempt | Cause found | Fix | Result |
|---|---|---|---|
| 4 | the dump amplifier's offset and its slow loop (seed 14 at ss) | the amplifier of the entry "Dump amplifier while DN leads", attempt 10, and the reset of the entry "Detector reset on-time over 40 ps at ss", attempt 1 | seed 14 at ss −3.80 ps at VLO + 20 mV; the sweeps at ss and tt are in Recorded sweeps, Detector and pump mismatch |

## Detector reset on-time over 40 ps at ss

The first cut's reset on-time was 46.6 ps at ss, 33.9 ps at tt and 26.7 ps at ff (model bench), against 40 ps at every corner. Once a flop was set, the reset ran through five stages in a row (MID, QB, the NOR of UPB and DNB, PRE and DYN), and the NOR's series pull-up of 3 fins drove the reset inputs of both flops. The reset now starts from each flop's dynamic node DYN, which falls one stage after the clock edge, so MID and QB leave the reset path. The on-time must stay longer than the time the VCTRL switches need to turn on, or a dead zone opens, so the pfdcp bench checks the difference.

| Attempt | Change | tt | ss | ff | Run |
|---|---|---|---|---|---|
| 0 | first cut: NOR of UPB and DNB, series pmos 3 fins, nmos 2 fins, all rvt at 20 nm | 33.9 ps | 46.6 ps | 26.7 ps | model bench; the pfdcp bench's WIDE coarse sweep gives 46.6 ps at ss and 26.7 ps at ff by hand |
| 1 | NOR of the two DYN nodes (pfd_flop has a DYN port), series pmos 6 fins each, nmos 2 fins, flop unchanged | 20.7 ps | 27.4 ps | 16.0 ps | pfdcp bench, schematic |
| 2 | NOR of the two DYN nodes, series pmos 3 fins each, nmos 2 fins, all rvt at 20 nm, flop unchanged | 23.4 ps | 32.1 ps | 18.3 ps | pfdcp bench, schematic |

With attempt 1 the gates of the VCTRL switches cross half the supply 10.0 ps after UP or DN rises at tt, 13.9 ps at ss and 7.5 ps at ff, so the on-time is longer by 10.7, 13.5 and 8.5 ps (pfdcp bench, schematic, the row pfd_dead_zone).

Under mismatch this reset is not safe. At seed 9 of the pfdcp mismatch sweep at ss the DN flop's output is a runt in the zero-offset period (0.375 V peak and 11.6 ps at VHI − 20 mV, 0.409 V and 14.8 ps at VMID, against 28.7 and 26.8 ps of UP), and the gate of the DN switch to VCTRL peaks at only 0.09 V and 0.30 V, below half the supply. The reset now starts at DYN, ahead of the flop's own MID and Q, so a flop whose MID and Q are slow at a seed is reset before its output has risen, and a dead zone opens on that side. The seed's static phase (−3.5 ps at worst) still holds the limit. A wider pull-up of that gate (N21 and N22 of cp_steer from 8 to 16 fins) left it at 0.02 V at VHI − 20 mV (seed 9 run alone by hand, schematic), so the gate driver is not the cause. With the NOR's series pull-up back at 3 fins each and the reset still from DYN, the same seed gave a DN pulse of 26.1 ps and 0.543 V, the gate reached 0.703 V and the zero-charge offset was +6.33 ps at VHI − 20 mV, and the detector alone gave an on-time of 23.4 ps at tt, 32.1 ps at ss and 18.3 ps at ff (the pfdcp bench's WIDE coarse sweep by hand, schematic). This is attempt 2, now in the cells. The pull-up of 3 fins holds the reset back by 2.3 to 4.7 ps against attempt 1, which gives a flop slowed by mismatch the time to raise its output. The pfdcp bench (schematic) gives a dead-zone margin of 13.6, 18.5 and 10.9 ps at tt, ss and ff, a static phase of 3.34, 3.59 and 3.08 ps, and a DMP error with DN first of 5.9, 10.2 and 5.0 mV, so every pfdcp row holds at every corner.

The pfdcp mismatch sweep at ss on attempt 2 (seeds 1 to 20, schematic) gives 17.5 ps at its worst seed (seed 13, VHI − 20 mV) against 11.2 ps with attempt 1 (`pfdcp_mismatch` bench by hand, 17 minutes on three workers). The longer on-time is the likely cause, since a seed's UP/DN current mismatch acts over the whole on-time. The cause was not checked by a split run. No seed gives a runt. Over the 60 zero-offset periods the lowest DN peak is 0.543 V with 26.1 ps above half the supply (seed 9, VHI − 20 mV), the gate of the DN switch to VCTRL peaks at 0.687 V or more and the gate of the UP switch falls to 0.039 V or less. These were read from the sweep's saved waves with the bench's pulse-width function. At tt, seeds 11 to 20 give 12.9 ps at worst (seed 13, VHI − 20 mV) and no runt, with DN peaks of 0.649 V or more (`pfdcp_mismatch` bench by hand, schematic). Seeds 1 to 10 at tt were not run on attempt 2.

## Dump amplifier while DN leads

While DN leads, the DN current leaves the dump node and the whole UP current flows into DMP, which the amplifier must sink. The first cut sank 16 fins at NBIAS (40 µA at tt, 32 µA at ss, 53 µA at ff) against up to 80 µA of pump current, so DMP rose by 70 to 210 mV/ns, and at VLO + 20 mV its NMOS input pair had little tail current left. The limit of 20 mV on DMP minus VCTRL as UP rises (the row dump_dn_first) keeps the charge that the UP source node carries back onto VCTRL near 1 ps of static phase. Every attempt below has 24 input slices of the first cut's devices, an NMOS tail of 12 fins at NBIAS and a PMOS tail of 12 source stacks (24 and 48 fins at PB). The error is the pfdcp bench's DN-first case at ss (DN first by 0.5 to 2 ns at VLO + 20 mV, TRIM 31), worst lead, schematic, run by hand.

| Attempt | Output stage and compensation | DMP − VCTRL at ss |
|---|---|---|
| 1 | class A: N4 48 fins slvt at 80 nm, N5 48 fins at NBIAS, Miller 0.3 pF with 2 kΩ, 0.1 pF on DMP | +110.2 mV |
| 2 | N4 and N5 64 fins, Miller 0.1 pF | +49.0 mV |
| 3 | N4 and N5 64 fins, Miller 0.15 pF, 0.05 pF on DMP | +49.3 mV |
| 4 | class AB: N5 gate through 200 kΩ to NBIAS and 0.1 pF from X, N4 and N5 48 fins, Miller 0.1 pF | +18.1 mV |
| 5 | as 4 with Miller 0.15 pF and 0.2 pF from X | +20.7 mV |
| 6 | as 4 with N4 and N5 64 fins and 0.15 pF from X | +14.3 mV |
| 7 | as 4 with a 1 kΩ nulling resistor | +21.0 mV |
| 8 | as 6 with tails of 18 fins and 18 source stacks | +13.1 mV |
| 9 | as 6 with Miller 0.05 pF | +8.3 mV |
| 10 | as 9 with 20 kΩ to NBIAS, so that the sink gate settles within the bench's 24 ns start-up | +10.2 mV |

The class A stages leave a fixed sink, so N4 must fall by the whole pump current before DMP stops rising, and a plain Miller loop with 0.1 to 0.3 pF then follows VCTRL, which falls by about 26 mV/ns while DN leads, with 15 to 50 mV of lag. In the class AB stage the capacitor from X moves the sink's gate with N4's, so the sink takes the UP current at once, and the second pole stays high enough for a 0.05 pF Miller capacitor. Attempt 10 is in the cells. In a DC sweep of VCTRL over the window at ss and TRIM 31 it holds DMP within 2 mV of VCTRL with DN steered to VCTRL, where the first cut let DMP rise to 0.61 V, and within 4 mV with both currents on DMP. The NMOS tail keeps 73 mV across it at VLO + 20 mV (52 mV in the first cut).

## Ring gain measured before the converter had started

After the compensated V-I converter went in, the pfdcp bench failed at tt and ss in the sign-off run with "the ring gave 4 edges in band 8" (1 edge at ss), because its ring deck counted edges from 1.5 ns of a 4 ns run while the converter takes about 3.4 ns to start. The ring deck now runs 8.5 ns and counts from 6 ns; pfdcp then gave 2.15 ps and −79.4 dBc at tt and 3.92 ps and −83.5 dBc at ss (pfdcp bench, schematic).

## Loop started off frequency at ss

In the sign-off run at ss the transistor run of the loop bench started at −30.6 ps instead of +30 ps and the error grew to −131 ps in ten cycles, converging as after a frequency step (lock_run_correction −328%). The ring deck had measured the ring between 5 and 7.5 ns, while at ss the converter was still speeding the ring up (6.000 GHz at 5 ns, 6.031 GHz at 7 ns), so the VCTRL solved for 6 GHz left the settled ring about 0.5% fast. The ring is now measured between 8 and 10.5 ns and FDIV edges are taken from 8 ns.

## Settling run stalled at ff

The settling run stopped at ff with "timestep too small" at 42 ns with gear at 10 ps, on a falling FB edge after the pump was released. A run that stalls is now repeated at 5 ps and then 2.5 ps.

## Loop at ss: too few locked cycles

At ss the settling run gives 12 locked cycles against 20 (loop bench, schematic with behavioural ring and divider). The loop recovers from its undershoot of about 28 ps at the filter zero's rate, which is slower at ss because R and C1 are both 20% high, so the error is within 20 ps only in the last 12 of 64 cycles. The settling run now lasts two R C1 time constants at the corner and at least 96 cycles (104 at ss), with the pump trimmed as the logic trims it from the ring's counts at V1 and V2. The loop bench then gives 40 locked cycles at tt, 37 at ss and 47 at ff (`signoff sim signoff/fwdclk.toml loop` at each corner, schematic with behavioural ring and divider, 15 to 16 minutes a corner). The error undershoots by 32, 31 and 36 ps and stays within 20 ps from cycle 56, 67 and 49.

## Latch overlap tolerance under 3 ps at ff

The latch bench gives the CK/CKB overlap that lifts a held low by 0.1 V as 3.12 ps at tt, 4.05 ps at ss, 2.51 ps at ff and 0 °C and 2.83 ps at ff and 105 °C, against the 3 ps that the review set for it. The worst stage is always a2, the first stage of the plain latch. While both clocks are low, the load of a stage that has just gone into hold is still on and its clock device is already off, so the load charges the held node. The tolerance has two parts: the time between the half-swing crossings of the clocks and the moment the load starts to win (about 1.7 ps at ff), and the lift rate after it (about 120 mV/ps at ff). The committed cells hold the low near 0.1 V with one load fin at 40 nm against 3+3 series fins (4+4+4 in the NAND latch), and the ff low is 117 mV.

Each attempt was run with `signoff sim signoff/fwdclk.toml latch --corner ff` on the schematic. The droop is the largest fall of a held high within one hold at 3.4 GHz, ff and 105 °C, read from the bench's low-level run (21 mV in the committed cells).

| Attempt | Change | ff, 0 °C | ff, 105 °C | Low at ff | Note |
|---|---|---|---|---|---|
| 1 | every series nmos from 3 to 4 fins, NAND stack from 4 to 5 | 2.99 ps | 3.33 ps | 93.3 mV | |
| 2 | clock devices in lvt, first fin counts | 2.95 ps | 3.33 ps | 112.9 mV | droop 47 mV |
| 3 | clock devices in slvt | 3.39 ps | 3.92 ps | 110.7 mV | droop 98 mV |
| 4 | load pmos at 60 nm, first fin counts | 2.91 ps | 3.23 ps | 88.7 mV | |
| 5 | attempt 1 with lvt clock devices | 3.46 ps | 3.91 ps | 90.3 mV | droop 67 mV |
| 6 | every series nmos at 5 fins, NAND stack at 6 | 3.43 ps | 3.86 ps | 77.7 mV | |
| 7 | attempt 6 with the clock devices back at 3 fins (NAND 4) | 2.26 ps | 2.53 ps | 90.4 mV | |
| 8 | clock devices at 4 fins (NAND 5), data devices at 3 (NAND 4) | 3.12 ps | 3.51 ps | 109.3 mV | |
| 9 | clock devices at 5 fins (NAND 6), data devices at 3 (NAND 4) | 3.77 ps | 4.26 ps | 104.6 mV | |
| 10 | attempt 9 with the NAND latch's CKB clock device at 5 fins | 3.79 ps | 4.27 ps | 109.9 mV | |

The low level is not what sets the tolerance. Attempt 7 lowered the low about as far as attempt 1 and made the tolerance worse, while attempts 9 and 10 left the low near 105 mV and gave the widest tolerance. The clock device sets it: as its gate falls at the end of evaluation, its gate-drain capacitance pulls the held node down (by 78 mV at zero source gap with 3 fins at ff, by 107 mV with 5 fins), and the load must make this up before the node rises. The lower-threshold clock devices of attempts 2, 3 and 5 stay on further down the falling clock edge and widened the tolerance too, but their leakage drains a held high in a long hold, so they were dropped. The longer load of attempt 4 lifts more slowly but also rises more slowly in evaluation, for little gain.

Attempt 9 met every divider row, with the splitter's overlap 0.1 to 0.3 ps longer than before, but the divider mismatch sweep at ss then gave 2.01 ps at its worst seed (seed 11, 3.6 GHz) against 1.89 ps before, over the sweep's 2 ps. The same seed gave 2.07 ps with 10 clock-device fins on CKB and 8 on CK, and 1.91 ps with 10 on each, so attempt 10 loads CK and CKB equally: in the plain latch the clock devices N2 and N5 have 5 fins and the data devices 3, in the NAND latch the clock devices N2 and N6 have 5 fins, the stack devices N3 and N4 have 4 and N7 has 3, all rvt, with the loads unchanged.

| Corner | Overlap at 0 °C | Overlap at 105 °C | Highest low | divider_overlap | mc_loop |
|---|---|---|---|---|---|
| tt | 4.66 ps | 5.29 ps | 89.9 mV | 1.20 ps | 0.66 cycles |
| ss | 5.97 ps | 6.67 ps | 76.7 mV | 1.06 ps | 0.85 cycles |
| ff | 3.79 ps | 4.27 ps | 109.9 mV | 1.34 ps | 0.54 cycles |

These are latch and divider bench runs (`signoff sim ... latch` and `divider --at wire=1` at each corner, schematic) of attempt 10 with the splitter driven from a 2-fin inverter, with every N counted at every frequency and the prescaler still dividing at 7.5 GHz. The divider mismatch sweep at ss (20 seeds, 3.6 and 6.6 GHz) then gave no miscounted case and 1.91 ps at its worst seed. The doubled wire loads and the prescaler bench at 9.5 GHz were run on attempt 9 only.

Attempt 10 is now in the cells. The divider benches drive the splitter from a ring stage biased at the converter's operating point for the input frequency, with RING2 also driving the third stage, and CK and CKB carry the prescaler alone, as in the top level, where the output path takes its clock from RING1 through its own tap.

| Corner | Tolerance at 0 °C | Tolerance at 105 °C | Highest low | divider_overlap | mc_loop |
|---|---|---|---|---|---|
| tt | 4.66 ps | 5.29 ps | 89.9 mV | 1.22 ps | 0.67 cycles |
| ss | 5.97 ps | 6.67 ps | 76.7 mV | 1.09 ps | 0.85 cycles |
| ff | 3.79 ps | 4.27 ps | 109.9 mV | 1.37 ps | 0.54 cycles |

These are `signoff sim signoff/fwdclk.toml latch` and `divider --at wire=1` runs at each corner and both temperatures on the schematic, with every N counted at every frequency and the prescaler dividing at 7.5 GHz. With doubled wire loads at tt (`divider --at wire=2`) every N still counts, the overlap is 1.30 ps and the loop delay 0.82 cycles. The latch_overlap row is met at every corner. The planted load fault now draws the load with three fins and gives 236 mV at tt (226 mV at 105 °C), because two fins give only 141.9 mV. The runs with the output enabled and disabled no longer differ: CK and CKB connect only to the prescaler, and the output lanes reach RING1 only through the three inverters of the tap. The divider mismatch sweep at ss gives no miscounted case and 2.12 ps at its worst seed (see Splitter overlap over the 2 ps budget).

## Random jitter over the limit from the V-I converter

The first jitter estimate at N = 24 gave 8.4 ps rms at tt, 11.0 ps at ss and 8.0 ps at ff against the 4 ps limit (`model/jitter.py` with the typical loop), and the model bench at the model's own lock gives 9.9, 11.9 and 8.7 ps. Of the 8.4 ps at tt, 8.2 ps comes from the ring's V-I converter. Its noise is about 100 nV/√Hz referred to VCTRL and white from 1 to 125 MHz, against 7 nV/√Hz for the 3 kΩ filter resistor, and the loop suppresses it only inside its bandwidth. The converter mirrors 1:5 into each starving device, so the noise of its diodes, pass devices and floor branch reaches the stages multiplied. The floor branch (N5, N6, N15, N16, N18 to N21 and R4) gives about 55% of the noise power, the NB diode N23 19%, the control pass devices N12 and N13 12% and the PB mirror (N25, N26) 9%. The ring stages give 1.9 ps, the pump 0.26 ps and the resistor 0.48 ps.

Six converters were tried, each on the schematic with `model/jitter.py --corner C` and the typical loop, and the ring and ring_drift benches (`signoff sim signoff/fwdclk.toml ring` and `ring_drift`) at the corners named.

| Attempt | Change | Figures | Kept |
|---|---|---|---|
| 1 | five times the current, 1:1 mirrors into the ring | 4.14 ps at tt (V-I 3.61, stages 1.96); ring bench held at tt; ring_drift 4.94% and guard 39.7 mV at tt | no |
| 2 | 15 times the current, 3:1 mirrors | 2.40 ps at tt; ring_drift 5.94% and guard 16.4 mV at ss | no |
| 3 | five times the current, every device scaled, the floor copy N21 behind R5 and C17 (about 160 kHz) | 3.58 ps at ss; ring_drift 5.89% and guard 17.2 mV at ss; band overlap 7.88% at ss and 0 °C | no |
| 4 | as 3, with R6 from VDD taking a supply share off the floor (9.5 kΩ), R3 1.9 kΩ, R4 1.03 kΩ | 3.48, 3.59 and 3.68 ps at tt, ss and ff; ring_drift 4.44%, 4.67% and 5.17% (band 15 at V1 at ff) | no |
| 5 | as 4, with R6 12 kΩ and R4 1.06 kΩ | 3.48, 3.60 and 3.68 ps; 4.22 ps with the ss loop at TRIM 9; ring_drift 4.59%, 4.81% and 4.88% | no |
| 6 | as 5 at eight times the first current, NB and PB diodes of 1024 and 512 fins against 640 and 320 in each starving device | 3.09, 3.19 and 3.56 ps (V-I 2.32, 2.24 and 2.90); 3.75 ps with the ss loop at TRIM 9; ring_drift 4.57%, 4.76% and 4.86%; guard at least 32.4 mV; band overlap at least 9.02% | no, its floor reached NB 5 µs after EN |
| 7 | attempt 6 rebuilt in the cells with the floor filter bypassed for about 300 ns after EN (sizes below, with R6 7.5 kΩ and R4 662.5 Ω) | start error 0.05% at tt, 0.07% at ss and 0 °C, 0.04% at ff and 105 °C, within 0.5% 160, 298 and 83 ns after EN (ring_start); ring_drift 5.03% at ss (band 0 at V2), guard 31.7 mV; jitter estimate at tt 1.94 ps with the kicks spaced by the lock period, not valid (see below) | no |
| 8 | as 7 with R6 6.5 kΩ and R4 655 Ω | jitter estimate 3.04, 3.18 and 3.56 ps at tt, ss and ff (stages 1.95, 2.18 and 1.99, V-I 2.27, 2.23 and 2.90, see Random jitter, Results); ring_drift 4.24%, 4.85% and 4.71% at tt, ss and ff (band 15 at V2, band 0 at V2, band 15 at V1), guard 55.9, 33.6 and 65.4 mV; band_overlap 5.13% at ss with rscale and cscale 0.8 at 0 °C (see below) | yes |

The lower NB and PB impedance changes how the stages' switching disturbs the bias: at ss with the fivefold converter band 0 ran 2.4% slower at 0.665 V and 0 °C but only 1.8% slower at 0.735 V and 105 °C. R6 takes a share proportional to VDD off the floor, so the ring current rises more slowly than VDD at a ratiometric tap, and R3 is lowered to widen the bands at ss. A 400 Ω resistor between the NB diode and NB took back about three quarters of the shift but would add more noise than it removes.

Attempt 6 met the jitter, ring and drift rows at block level, but its record kept only the sizes named in the table. Its floor filter brought the floor current to NB about 5 µs after EN, and the logic starts its band search 92 reference cycles (368 ns) after EN (64 of bias wait, 25 of forced VMID and three to the first count), so the search would have counted a slow ring.

Attempts 7 and 8 rebuild it. The values the record left open were chosen so that the converter's noise, weighted by the ring's frequency slopes of a valid kicked run, gives the record's 2.32 ps at tt, and so that the filter can start fast: the amplifiers run at eight times their first tail current (the floor amplifier at sixteen, to slew C17), R5 is 50 kΩ against C17's 20 pF, and the floor copy's gate is tied to the unfiltered floor by a 32-fin transmission gate until an RC timer from EN releases it. With a 1 MΩ filter resistor and 1 pF a full estimate at tt gave 5.0 ps from the converter, since the resistor's own noise reaches NB through the 576-fin copy, and N21's 1 nA of gate leakage dropped 1 mV across it. Weighted by the same slopes, 10 kΩ and 100 pF gave 2.19 ps from the converter, but the floor amplifier could not slew 100 pF within the bias wait. The ring start runs are `signoff sim signoff/fwdclk.toml ring_start` (band 0 at VMID, the band and tap of the first count, EN rising 5 ns after the supply). The ring settles within 0.5% of its settled frequency 83 to 298 ns after EN, before the search at 368 ns, but at ss and 0 °C after the 256 ns bias wait.

| Part | Devices (l = 52 nm unless named) |
|---|---|
| enable | N1 pmos_rvt 1 fin and N2 nmos_rvt 1 fin (20 nm) make ENB; N3 pmos_rvt 16 fins (20 nm) switches rb; N14, N22 and N27 pmos_rvt 1 fin (20 nm) hold ga, gb and PB at VDD and N24, N28 nmos_rvt 1 fin (20 nm) hold NB and vd at VSS while EN is low |
| tail reference | R1 15.6 kΩ from rb into N4 nmos_slvt 128 fins, about 32 µA |
| floor diode | N6 nmos_slvt 3 fins, fed by N5 pmos_lvt 16 fins (gate gb) and R2 60 kΩ from rb |
| control amplifier | N7, N8 nmos_slvt 128 fins, tail N9 nmos_slvt 128 fins, loads N10, N11 pmos_lvt 16 fins, C1 320 fF from ga to VDD |
| control current | N12 pmos_lvt 320 fins into R3 1.19 kΩ, copied into NB by N13 pmos_lvt 320 fins |
| floor amplifier | N15, N16 nmos_slvt 256 fins, tail N17 nmos_slvt 256 fins, loads N18, N19 pmos_lvt 32 fins, C2 320 fF from gb to VDD |
| floor current | N20 pmos_lvt 576 fins into R4 655 Ω, with R6 6.5 kΩ from VDD through N29 pmos_rvt 32 fins (20 nm, gate ENB) into the same node sb |
| floor filter | R5 50 kΩ from gb to gf, C17 20 pF from gf to VDD, N21 pmos_lvt 576 fins from gf into NB |
| start bypass | R7 1 MΩ from EN to tm, C18 430 fF from tm to VSS, N30 nmos_rvt 1 fin (20 nm) empties tm while EN is low, inverters N31/N32 and N33/N34 (rvt, 1 fin, 20 nm) give hold and holdb, N35 nmos_rvt and N36 pmos_rvt 32 fins (20 nm) from gb to gf |
| mirrors | NB diode N23 nmos_rvt 1024 fins, N25 nmos_rvt 1024 fins from NB to PB, PB diode N26 pmos_rvt 512 fins |

Every driven net carries a 0.15 fF × wire load. The converter takes 2.47 mA at tt with VCTRL at VMID (1.73 mW), 1.36 mW at ss and 2.30 mW at ff (operating point of the schematic with R6 7.5 kΩ).

The jitter estimate of attempt 7 at tt (`model/jitter.py --corner tt`, typical loop, band 11 at 0.3692 V) gave 1.94 ps with a ring gain by the ISF of 2.27 GHz/V against about 5.8 GHz/V measured and Γdc +0.50. The estimate spaced its kicks by the lock period, and at the typical VCTRL the ring ran 0.56% slow, so each kick stepped 0.019 of a cycle instead of 1/24 and the 24 kicks sampled only half the cycle. The estimate now spaces the kicks by the period of a free run of the ring, measures the ring gain over 10 mV, and refuses a run whose kicks leave a gap or whose gain by the ISF lies more than 15% from the measured gain. On attempt 8 it gives 3.04 ps at tt (ring at 5.959 GHz, Γdc +0.005, 5.69 GHz/V by the ISF against 5.66 measured), 3.18 ps at ss and 3.56 ps at ff, each within 4% of its measured gain (schematic, typical loop). The model bench was not run on it, so the jitter row stays open. The pfdcp, loop and model benches were not rerun on it here.

### Passives against transistors

The ring bench was run on attempt 8 at ss with `--at temp=0 --at rscale=0.8 --at cscale=0.8` (schematic, wire = 1 and 2). The span holds (2.83 to 12.39 GHz), but band_overlap is 5.13% against 8%, between bands 14 and 15, and 6.48% with wire = 2. The bands lie at 2.8 to 12.4 GHz there, and the faster bands leave the starved regime, so a band's span from VLO to VHI narrows from 18% at band 0 to 15% at band 15. The overlap is 7.1 to 7.6% over bands 4 to 8, which hold 4 to 6 GHz. The first converter gives 5.04% in the same case (ring bench decks with the same loads, run by hand), so the miss is not new. The run at ff with `--at temp=105 --at rscale=1.2 --at cscale=1.2` stopped at the bench's 20-minute limit after 27 of 32 bands. Its bands reached 1.12 to 6.96 GHz with overlaps of 26 to 30%, and band 15 at VHI gives 6.96 GHz against the 6 GHz row. The cases at ss and 105 °C and at ff and 0 °C were not run.

## Model bench timed out in the sign-off run

In the whole sign-off run of commit 84ed32b the model bench was stopped at its 20-minute limit at tt, so every model row failed without a figure. Alone it takes 12 to 13 minutes a corner (two ngspice runs at a time), and beside the other benches on eight cores it took over 20. Its limit is now 45 minutes, and the next whole run (commit 514d379) passed.

## Jitter estimate refused one stage state at ff

In the model bench at ff the jitter estimate stopped with a false stage operating point at one of its 24 held states (band 7, 0.3845 V), so the jitter row had no figure there. With ngspice's default ten gmin steps that state settled with internal device nodes near −1e5 V and 14 mA into the held output, and its noise came out 1e5 times that of its neighbours. The stage deck now takes 100 gmin steps, which finds the true point; the other 23 states give the same noise to five digits. The model bench at ff, rerun from its block measurements (`benches/model.py --corner ff --parameters`), then gives 8.7 ps.

## Output path dead in bypass with OCK resting high

With the output path clocked from RING1 through a copy of the splitter's input inverter and one driver, OCK rested high while the ring was disabled. The retime flop clears only its master, and its slave is open only while its clock is low, so ENV kept its power-up level: at tt it stayed at 0.70 V through the whole bypass run of the output bench, and the REF lane, inhibited by ENV, passed no pulse in three of its ten openings. Before the change CK rested low, which the retime flop and the output lanes were designed for. The tap now has a third inverter (4 pmos and 2 nmos fins between the 8/2 input copy and the 10/4 driver), so OCK rests low while the ring is disabled and RING1 carries the same input load as before. The output bench then gives 78.6 ps as its shortest output half-period at tt (`signoff sim ... output`, schematic, clocked from a ring stage through the tap).

## Output half-period at ss with the tapped output clock

In the whole sign-off run of commit fcbf690 the output bench gave its shortest CLK_OUT half-period as 43.1 ps at ss against 70 ps (78.5 ps at tt and 77.4 ps at ff, schematic). The output path takes its clock from RING1 through `vco_tap` (a copy of the splitter's input inverter, a 10/4-fin driver and a 4/2-fin third inverter so that OCK rests low), and the output bench drives that tap from one ring stage. Before the tap, with the path on CK, the row gave 81.0 ps at ss. The tap was run at tt only (78.6 ps) before the sign-off run, so the ss duty of its skewed first inverter (8 pull-up fins against 2 pull-down) was never seen.

The 43.1 ps pulse is not the duty of OCK. It is the last OCK pulse before the third ring stop with OUT_EN high (CLR rising 0.625 of a CK period after the span's start, 193.3 ns into the ring run of the output bench at ss), cut short by PASS. The ring lane's NAND took ENV straight into its PASS input, and the retime flop clears ENV through its slave, which is open while OCK is low. When CLR rises late in a low half-period, ENV starts to fall just before OCK rises, the slave closes with the fall under way, and ENV crosses the NAND's threshold 20 to 40 ps into the OCK pulse. The same case at 0.61 of a CK period gave a 21.3 ps pulse on a deck of the output bench that holds only the ring stops (eight stops 0.55 to 0.69 of a CK period after the span's start, run by hand, schematic). With the path on CK the same race was there, at other phases of the stop.

The lane now latches PASS while CK is high. A transmission gate (Nplpassn, Nplpassp, 1 fin each, open while CK is low) feeds PASSL, which is held by a clocked keeper (Nplinvn and Nplinvp 1 fin, Nplholdpa, Nplholdpb, Nplholdnb and Nplholdna 1 fin each, wire load on PASS, PASSL, PASSLB and both keeper stacks), and the NAND takes CKP, the lane's own twice-inverted clock, in place of CK. The latch closes on CKN, one inverter ahead of CKP, so a PASS that falls at any moment either shuts the lane before the pulse starts or lets the whole pulse through. CKP now drives the gate as well as the flop and the latch, so Nckpn and Nckpp went from 2 to 4 fins. With PASS latched, a ring stop leaves its last OCK pulse whole, and at ss that pulse is cut by 4 to 5 ps when the stage's EN pull-up helps RING1 rise, so the tap's duty at ss became the limit. The tap's second inverter sets it (its input x rises fast through 8 pull-up fins and falls slowly through 2).

| Attempt | Lane | Tap second inverter (pmos/nmos fins) | Shortest half-period | Run |
|---|---|---|---|---|
| 0 | PASS straight into the NAND, CK on the NAND, Nckpn and Nckpp 2 fins | 4/2 | 78.5 ps tt, 43.1 ps ss, 77.4 ps ff | whole sign-off run of fcbf690; 43.07 ps at ss again by `signoff sim ... output --corner ss`, schematic |
| 1 | PASS latched, CKP on the NAND, Nckpn and Nckpp 4 fins | 4/2 | 78.8 ps tt, 73.5 ps ss (steady OCK high 77.2 ps, low 89.1 ps) | ring-stop deck by hand, schematic |
| 2 | as 1 | 2/4 | 69.7 ps tt (low), 74.9 ps ss | ring-stop deck by hand, schematic |
| 3 | as 1 | 3/3 | 74.6 ps tt, 79.3 ps ss, 77.7 ps ff | ring-stop deck by hand, schematic |
| 4 | as 1 | 3/2 | 77.2 ps tt, 75.9 ps ss; output bench 76.68 ps tt, 76.60 ps ss | ring-stop deck by hand; `signoff sim ... output` at tt and ss, schematic |

Attempt 4 is in the cells. The tap's first inverter (8/2) and its driver (10/4) are unchanged, so RING1 carries the same load. The shortest pulse at ss is still the last one before a ring stop (193.34 ns, high). On the shorter output bench that followed (same OUT_EN and ENR phases of CK, 5 ps step cap) the row gives 76.42 ps at tt (a low half-period), 77.22 ps at ss and 75.75 ps at ff (a low half-period), every corner met (`signoff sim signoff/fwdclk.toml output --corner C`, schematic), and the row left the pending list.

## Ring benches over their share of the CI budget

The ring, ring_start and ring_drift benches are given 36, 18 and 12 core-minutes for their 12, 6 and 3 runs, against about 270 in the clean-clone run of fcbf690. Each run is one ngspice process of the vco with the prescaler, retime flop and output buffer on CK, CKB and OCK (about 450 BSIM-CMG devices) at about 10 ms a time point here. The slow bands run at the 3 ps step cap, so a run's cost follows the time simulated (2 to 4 s a nanosecond), and each deck's first operating point takes about 3 s.

| Attempt | Change | Result (schematic) | Met |
|---|---|---|---|
| 1 | bands stepped by PWL in one deck a run of bands, 8 periods a band after 2 of settling, 50 steps a period | ring at tt, 0 °C: 365 s against 526 s, every band within 0.15% | no |
| 2 | 4 periods a band; ring_start from the converter run alone and the ring joined 6 ns before the count; ring_drift on the stepped decks | ring at tt, 0 °C: 294 s; ring_start at tt, 0 °C: 294 s against 1008 s (0.0567% against 0.0573%); ring_drift at tt: 486 s against 1153 s | no |
| 3 | step cap 5 ps in place of 3 ps | 28% less time on bands 0 to 7 at VLO (tt, 0 °C), 0.02 to 0.09% slower, but the period wanders by 0.1% from one period to the next and bands 7 and 8 failed the settling check on four periods | no |
| 4 | `.option reltol=2e-3` | bands 0 to 7 at VLO (tt, 0 °C) unchanged to five digits and no faster | no |
| 5 | band decks find their operating point by source stepping (`gminsteps=0`) in place of dynamic gmin stepping, and a band after a band step settles one period in place of two (the first band of a deck keeps two) | ring at tt, 105 °C: 157 s against 182 s, range 1.81789 to 9.7467 GHz and overlap 15.0739% against 1.81796, 9.74693 and 15.0763%; ring at ss, 0 °C: 26.9k time points against 30.6k, 1.28726, 7.43892 GHz and 8.8466% against 1.28725, 7.43897 GHz and 8.8515%, every band within 0.02%; ring_drift at ss: 238 s against 312 s, drift 4.850% against 4.843%, guard 33.37 against 33.95 mV, every frequency within 0.04% | no |
| 6 | ring_start reads the first band count from three 4-period stretches at its start, middle and end, each a ring run handed over from the converter 3 ns ahead, weighted 1, 4 and 1 (Simpson's rule) | tt, 105 °C: 52 s against 192 s, 0.0464% against 0.0466%; ss, 0 °C: 61 s, 0.0733% against 0.0765%, 8.7k ring time points against 25.5k; tt, 0 °C: 53 s, 0.0487% against 0.0567% | no |
| 7 | step cap 4 ps in place of 3 ps, on top of attempt 5 | ring at ss, 0 °C: 21.1k time points against 26.9k, but band 15 at VLO, now at 50 steps a period (3.28 ps) instead of the cap, ran 0.08% slower and band_overlap moved from 8.847% to 8.934%, a tenth of its margin; at tt, 105 °C bands 9 to 12 at VLO ran 0.04 to 0.07% slower | no |
| 8 | the band table's stepped sweeps count each band over exactly four periods from its first CK crossing of either edge, so a stretch spares (4 + 0.5)(1 + m) − 4 periods in place of 1.5: 0.95 for a tap's first guesses (m = 10%) and 0.635 for bands extrapolated from the two lowest measured (m = 3%); first guesses step by 1.10 between bands in place of 1.085; source stepping is passed to each deck as an argument in place of a module flag, asked for by the ring, ring_start and ring_drift mains and not by the jitter estimate | ring at tt, ss and ff, 0 and 105 °C, wire 1 and 2, against the code before: 1,845 core-seconds against 2,025 (622 against 650 at tt, 744 against 823 at ss, 479 against 552 at ff) and 225.2k time points against 253.1k; the 384 band frequencies 0.001% apart on average (standard deviation 0.015%), 362 within 0.03% and at most 0.081% (band 14 at VHI, ff, 105 °C, wire 2, which one of the two ran again alone); range_low and range_high within 0.02% at every point; band_overlap at wire 1 12.954 and 15.072% against 12.969 and 15.074% at tt, 8.824 and 10.002% against 8.847 and 10.003% at ss, 17.215 and 19.948% against 17.185 and 19.921% at ff (0 and 105 °C), and at wire 2 at most 0.098 points apart (21.327 against 21.426% at ff, 105 °C); ring_drift at tt 4.2465%, 55.838 mV, 9.4178 and 1.8870 GHz, and ring_start at tt 0.04866 and 0.04639%, the same as before to every digit from the same decks | yes |

Attempt 2 is in the benches. Run two at a time with the machine's load average near 8 on 8 cores, its 12 ring runs took 54 core-minutes (194 to 364 s a run), the 6 ring_start runs 27 (238 to 310 s) and the 3 ring_drift runs 22 (402 to 485 s), 103 in all against the 66 allowed. The device count sets the rest of the cost. The band decoder (106 devices) holds a static code through each band and the output path's loads (132 devices) hang on OCK, but neither can be left out without a load that is exactly equivalent.

Attempts 5 and 6 are in the benches as well, and attempt 7 is not. Their paired runs ran one after the other by hand (`benches/ring.py` and `benches/ring_drift.py` before and after the change, schematic) with the machine's load average at 4 to 6, and the other runs under `signoff sim`. Source stepping gave every node of the operating point within 0.1 mV of gmin stepping at tt, ss and ff, 0 and 105 °C, from band 0 at VLO to band 15 at VHI. The converter's floor filter does not move within a run, so that 0.1 mV can move a band by up to 0.02%, and only the mains of the ring, ring_start and ring_drift benches set it (the jitter estimate's ring decks keep gmin stepping). The three stretches weighted 1, 4 and 1 and read from the whole 64 ns counts of the earlier ring_start runs at tt 105 °C, ss 0 and 105 °C and ff 0 and 105 °C gave each count within 0.005%. With the 3 ns handover, each stretch at ss and 0 °C lies within 0.0035% of the same moments of the whole count. The other ring_start figures give 0.0528% at ff and 0 °C (0.0430% before), 0.0259% at ss and 105 °C (0.0473%) and 0.0368% at ff and 105 °C (0.0387%). These moved with the settled frequency, a four-period measure whose run now ends at another time, since its first guess was changed so that ss needs no second attempt. That frequency moved by -0.019%, +0.007% and -0.010% there, which is the scatter of a four-period measure between two runs. ring_drift at ff gives 4.708%, 65.26 mV, 12.541 and 2.8395 GHz against 4.699%, 65.33 mV, 12.541 and 2.8392 GHz, in 199 s against 404 s in the earlier run under a heavier load.

Scaled by the paired runs (ring ×0.86, ring_start ×0.27, ring_drift ×0.76), the 21 runs would take about 43, 5 and 12 core-minutes in the clean-clone CI run, 60 in all against the 83 measured there and the 45 allowed. The ring bench's band runs are what is left. Its slow bands run at the 3 ps step cap (attempt 3), so their cost follows the time simulated, and every band keeps its settling, four measured periods and spare. The next step is a load on OCK, and a band code at the stages, that is exactly equivalent to the output path and the decoder, since the decoder (106 devices) and the retime flop and output buffer (148) hold 254 of the 466 devices of a band deck.

Attempt 8 is in the benches. Its runs and the runs of the code before were made under `signoff sim` one wire load at a time, two ring runs at once, with the machine's load average at 4.5 to 6 on 8 cores. The ring bench's 12 runs took 30.7 core-minutes against 33.7, within its 36. Band 15 at VLO at ff, 105 °C and wire 2 ran 9.0% slower than its first guess, against the 9.1% that the 10% margin covers. Eight bands were run again alone, against ten before, and each had failed the settling check on its four periods, none for a short stretch: bands 13 and 14 at VHI, the first steps after band 15, at wire 2 at tt and ff, and band 14 (wire 1) and band 12 (wire 2) at VHI at ss and 0 °C. band_overlap at ss and 0 °C, the least margin of the table, moved by −0.023 points of its 0.85.

## Model bench over its share of the CI budget

The model bench runs at tt, ss and ff, and its share of the CI budget is 8 core-minutes a corner. Before the attempts below it took 21.2, 19.3 and 22.3 core-minutes (651, 602 and 691 s wall on two threads, `signoff sim signoff/fwdclk.toml model --corner C`, schematic). At tt the ring band runs took 432 core-seconds, the jitter estimate about 370, the reach run 125, the model in Icarus 106, the bias start 75, the pump and detector sweeps 73 and the divider run 68. The blocks and the jitter estimate run at about 10 ms a time point on a loaded machine.

| Attempt | Change | Result (schematic) | Met |
|---|---|---|---|
| 1 | ring band stretches: two periods skipped in bands 15 to 8 and one in bands 7 to 0, two measured, no 1.5 ns start; the jitter estimate's gain run 4 cycles after settling instead of 16 | 15.3, 14.3 and 15.2 core-minutes (472, 442 and 469 s wall; 20.3 core-minutes and 623 s at ss under a heavier load) at tt, ss and ff; ring band runs 27.4k, 32.6k and 24.8k time points against 38.4k, 45.0k and 35.7k; every row at every corner as before, jitter 3.702, 3.997 and 3.857 ps | no |
| 2 | `.option klu` on the ring band, reach and jitter transient decks | one band deck alone: 40.6 s against 51.5 s run beside it, bands within 1e-7; the whole bench at ss: 565 s wall and 17.7 core-minutes against 442 s and 14.3 on the default solver, every band within 5e-6, reach shares within 1e-8, jitter 3.9972 ps at the same lock point, and singular-matrix warnings in the first operating point of every band deck | no |
| 3 | jitter estimate: free-running and gain runs start at 0.5 ns and run 8 and 4 cycles (2 ns, 16 and 4 before), the kicks move nine free-running periods earlier to 0.50 ns, at the phases that the 2 ns start gave, and every measure leaves out the ring's first two rising edges (the ring starts from preset stage levels and runs at its steady period from its second cycle) | ss, same lock point (band 14, VCTRL 0.3260 V): rj 3.99721 ps against 3.99722, gain 5.207 GHz/V as before, edge scatter 1.0 fs against 1.1; the four ring transients one at a time took 146 s against 204 s (free-running 14.7 against 36.3 s, gain 10.1 against 20.8 s, reference 59.7 against 74.7 s, kicked 61.8 against 72.1 s); offline from the tt, ss and ff records, the shorter free run moves the period by at most 2.3 ppm and the gain by at most 0.01% | no |
| 4 | forcing run 80 ns in place of 120 ns | forcing time constants 8.112, 11.953 and 5.133 ns (VCTRL) and 3.331, 5.250 and 2.048 ns (VZ) at tt, ss and ff, unchanged to every digit, since the first 80 ns of the 120 ns run at the same fixed step are the same; VCTRL ends 0.24 mV from VMID at ss; 10 s against 13 s at ss | no |
| 5 | ring band and jitter ring decks find their first operating point by source stepping (`gminsteps=0`) | operating point 0.5 s against 3.7 s with every node within 0.18 mV, but the ring then runs 0.016% slower for the whole run (166.527 ps against 166.500 ps at ss, band 14, VCTRL 0.3260 V), every band 0.01 to 0.03% slower, and the jitter at ss moved to 3.99769 ps at VCTRL 0.3262 V | no |
| 6 | bias start and comparator runs that lose their step at 20 ps run again at 10 ps, and only then at the pump bench's 2 ps (a ladder of 20, 10 and 2 ps in place of 20 and 2 ps) | with the bias resistor halved, the ff run lost its step at 20 ps in both decks (the bias start at 14.0 ns) and ran them again at 2 ps, 52.5k and 70.0k time points in about 600 and 175 s. At 10 ps they took 10.5k and 14.1k points in 114 and 33 s. The bias start read 17.279 ns against 17.287, NBIAS 0.438319 V as before, so the offsets run was unchanged, and the comparator delays 440.67 and 451.80 ps against 439.78 and 452.37 (a 5 ps run gave 439.98 and 452.33 in 77 s). The whole faulted bench at ff under `signoff sim`: 1,217 core-seconds (670 s wall) against 1,728 (1,049 s), every row the same (bandwidth 15.099 to 15.989 MHz, so bandwidth_high still fails, rj 2.75113 ps), comparator_delay_ps 451.798 against 452.368 and bias_start_ns 17.279 against 17.287. A run that keeps its step at 20 ps is the same deck as before | yes |

Attempts 1, 3, 4 and 6 are in the bench. Attempt 2 is not, since the whole bench gave no gain on a machine whose load moved during the runs, and attempt 5 is not, since the operating point it finds is a different one. With attempts 1, 3 and 4 the bench at ss took 760 core-seconds (12.7 core-minutes, 760 s wall with one simulation at a time, load average near 5), every band and every row as before and rj 3.99721 ps; run two at a time before attempts 3 and 4, it took 14.3 core-minutes. At tt it took 743 core-seconds (12.4 core-minutes) against 15.3, every band and row as before and rj 3.70157 ps against 3.70157, and at ff 764 core-seconds (12.7 core-minutes) against 15.2, every band and row as before and rj 3.85718 ps against 3.85717, with the detector's reset on-time from the pump bench's shorter WIDE sweeps at 18.37 ps against 18.28. The jitter at ss lies 0.003 ps inside its limit, and its lock point follows the band frequencies: a change of 0.015% in every band moved VCTRL by 0.2 mV and the jitter by 0.0005 ps (attempt 5), so the ring band runs cannot be cut further without first showing their frequencies unchanged. At ss the ring band runs take 248 core-seconds, the reach run 86, the divider run 47 and the bias start 43. The pump bench's lag sweeps and the divider and reach runs come from those benches' own decks. In Icarus the model takes 71 core-seconds at ss run one case at a time: the relock sequence 25, the 32 BAND_OVR cases 25, the two long BAND_OVR cases 10 and the drift cases 9. A BAND_OVR case has its answer only where the sequencer has stopped in ERROR and LOCK can no longer rise (four cases at N = 16, 2.5 s in all), so the cases keep their 6 µs. Skipping one period in bands 15 to 8 left bands 12 and 14 unsettled at VMID and VHI (tt and ff records), which would rerun the whole half, and cutting the bias start's 100 ns run to 75 ns moved its figure at ss from 35.98 to 34.56 ns, since NBIAS still creeps.

The fault with the bias resistor halved reruns the whole model bench at tt, ss and ff, since bandwidth_high is one of its rows. In the clean-clone run of 47c26ce it took 54.7 core-minutes, 26.3 of them at ff. Run again at ff under `signoff sim` on a faulted copy, the blocks took 14.8 minutes against about 7 for the healthy design, and the cost was in the two retries at 2 ps of attempt 6. With the doubled bias current, gear at 20 ps loses its step in both decks at the bias block's core node, at 14.0 ns in the bias start and at 100.6 ns (the VCTRL step below VLO) in the comparator run. The counting run of the divider loses its convergence at 5 and 4 ps at ff and ends at 3 ps with or without the fault (7 and 25 s lost), since its deck holds no bias block. The model runs and the jitter estimate took no retry.

## Divider bench over its share of the CI budget

The divider bench is given 35 core-minutes for its 12 runs, against 76.7 in the clean-clone run of 331533e. A run at wire = 1 holds three decks: the counting run (353 BSIM-CMG devices, 240 ns from 7.0 down to 3.4 GHz and then 7.5 GHz), the overlap run (171 devices, 20.6 ns at a 1 ps step) and the reach note (about 350 devices, 29 ns at 1.48 ps). A run at wire = 2 is a counting run alone at 6.6, 5.0 and 3.6 GHz (129 ns). The counting runs took 3,876 of the bench's 4,603 core-seconds in that run, their lost tries at 5 and 4 ps 133 of them. On a lightly loaded machine the run at ss and 105 °C took 400 core-seconds (schematic): 270 s counting, 42 s overlap and 85 s reach.

Every step of the counting run is the step cap: 48.9k time points at 5 ps, 60.9k at 4 ps and 80.8k at 3 ps for the 240 ns. The BSIM-CMG devices give the truncation-error control nothing to act on, and the wire loads' charge stays under the default chgtol. The run counts every N from 16 to 24 once at each frequency (180 input cycles) after a 16-cycle change-over, with a 47-cycle start, so its length holds no spare cycles.

| Attempt | Change | Result (schematic) | Met |
|---|---|---|---|
| 1 | reach note at 25 steps a cycle at 13.5 GHz (2.96 ps) and a 30-cycle counter start | ss, 105 °C: 362 core-seconds against 400, reach run 52 s against 85 s, every row's figure unchanged (overlap 1.62 ps, MC delay 0.8567 cycles, no miscount, toggling); reach alone at ss, 0 °C: 10.5 GHz at 0.74, 1.48, 2.1 and 2.96 ps, and 12 GHz drops at every step but 1.48 ps, where it stops; tt at 105 °C and ff at 0 °C: 13.5 GHz | no |
| 2 | counting at a 7, 10 or 20 ps cap (tt, 0 °C) | convergence lost at 0.67 ns on a CKB edge of the splitter, and at the same time with an ideal sine on RING1, without the sequencer, without counters and prescaler, and with gmin = 1e-9, vntol = 1e-4 or itl4 = 100 | no |
| 3 | truncation-error control through chgtol on the wire loads, 10 or 20 ps cap (tt, 0 °C) | chgtol = 1e-18: 7.9k time points for the first 3 ns against 1.26k at the 5 ps cap; 1e-16: 2.75k; 1e-15: median step 4.1 ps at 7 GHz (no gain) and convergence lost at 0.76 ns at 3.4 GHz; 3e-15: lost at 0.67 ns | no |
| 4 | gear in place of trap at 6, 7 and 10 ps (tt, 0 °C) | convergence lost at 0.96, 2.76 and 0.81 ns | no |
| 5 | `.option bypass=1` or `.option klu` at 5 ps (tt, 0 °C, 6 ns) | 10.0 and 9.8 s against 9.8 s, same 1,865 time points | no |
| 6 | overlap run at a 2 ps step (ss, 105 °C) | 1.37 ps against 1.62 ps at 1 ps, 0.72 ps against 1.54 ps at 7 GHz | no |
| 7 | counting retries at 4.75 and 4.5 ps (ff, 0 °C) | convergence lost at 0.66 and 2.16 ns (5 ps at 0.72 ns, as in the clean-clone run) | no |
| 8 | the 3 ps breakpoints after the supply ramp kept up to 3 ns (ff, 0 °C, 5 ps) | convergence lost at 3.009 ns, two steps after the last breakpoint | no |
| 9 | breakpoints every 5 ps after the supply ramp, up to 0.6 ns or through the whole run (ff, 0 °C, 5 ps) | up to 0.6 ns: convergence lost at 0.666 ns; through the run: the first 25 ns ran through, with 22.3k time points against 5k, since ngspice restarts the step small after every breakpoint | no |
| 10 | the counting run's 7.5 GHz stretch ends after the first four N of the sequence (24, 19, 22 and 17, which swallow 0, 3, 2 and 1 cycles) in place of all nine, since no N is judged there | ss, 105 °C: 46.3k counting time points against 48.9k, 352 core-seconds against 362 after attempt 1, every figure as before; tt, 0 °C: 57.6k time points at 4 ps after 5 ps was lost at 20.584 ns as before, 449 core-seconds, MC delay 0.6244 cycles, overlap 1.08 ps, reach 13.5 GHz, still toggling | no |

Attempts 1 and 10 are in the bench. Together they save about 50 core-seconds a run at wire = 1 (ss, 105 °C: 352 against 400 on a lightly loaded machine), so the bench stays near 70 core-minutes. The convergence losses come where the step grows back to the cap after a breakpoint (attempt 8), so a larger cap only moves them earlier. A counting run that starts at 4 ps at tt and ff was weighed on the clean-clone run and not taken: 5 ps was lost at tt 0 °C (20.6 ns), ff 0 °C (0.72 ns, and 4 ps at 12.2 ns), ff 105 °C (11.4 ns) and ff 0 °C with wire = 2 (21.8 ns), 133 core-seconds in all, while tt 105 °C, both tt points with wire = 2 and ff 105 °C with wire = 2 ran through at 5 ps, and those four at 4 ps would cost about 210 core-seconds more. A counting input whose phase is a known function of time, and a step schedule that holds a fine step only around the RING1 crossings with a 15 ps cap between them, were tried on the mismatch bench's counting deck (Divider mismatch bench over its share of the CI budget, attempts 5 to 8). The input does not set the losses, and the schedule lost convergence while the counters start.

## Divider mismatch bench over its share of the CI budget

The `divider_mismatch` bench spent 118.7 core-minutes for tt and ss in the clean-clone run of 331533e, against a share of 40 for both corners. Each of its 20 seeds makes the divider bench's counting run at 6.6 and 3.6 GHz (353 devices, 89.7 ns at a 5 ps cap, 18.7k time points) and an overlap run (171 devices, 9.2 ns). The counting run holds every N from 16 to 24 at both frequencies, 77 of its 89.7 ns, and cannot take a larger step (Divider bench over its share of the CI budget, attempts 2 to 9), so it sets most of the cost: about 100 s a seed on one core here, or 67 core-minutes for 20 seeds at two corners before any overlap run or retry.

| Attempt | Change | Result (schematic) | Met |
|---|---|---|---|
| 1 | overlap run at a 1 ps step in place of 0.5 ps, each clock's crossings read from a cubic through four samples; one ngspice run at a time, the core share that signoff gives a command bench | ss: 2,422 s wall and 40.3 core-minutes; overlap runs 9.3k time points and 18.8 s a seed against 18.5k and 49.9 s; counting runs 101.8 s against 138.9 s on the same deck under a lighter load; worst overlap 2.090 ps (seed 8, 3.6 GHz) against 2.098 ps, every seed within 0.015 ps of the 0.5 ps run. tt: 3,031 s wall and 50.5 core-minutes, 9 of 20 counting runs lost at 5 ps (383 s) and run again at 4 ps; worst overlap 1.513 ps (seed 3, 3.6 GHz) against 1.520 ps at 0.5 ps. No miscounted case at either corner | no |
| 2 | overlap read at 1.5 or 2 ps (seed 8, ss) | 2.072 and 2.042 ps against 2.099 ps at 0.5 ps | no |
| 3 | counting at an 8 ps cap (seed 8, ss), with trap or gear | convergence lost at 12.14 ns (trap) and near 43 ns (gear) | no |
| 4 | counting at 5 ps at tt (seed 1) with the sine's phase taken as time times the selected frequency plus a held correction, with 1 ohm between the source and RING1, with gear, or with rshunt = 1e9 | lost at 21.839 ns as before, at 21.839 ns, at 10.02 ns and at 12.14 ns | no |
| 5 | counting input without the integrated phase (seed 1, tt, 25 °C, 5 ps, run by hand to 23 ns): RING1 from `cos(2*pi*(6.6e9*time - floor(6.6e9*time)))`, from the phase node wrapped by `floor`, or from an independent `sin(0.35 0.35 6.6e9 0 0 90)` source | every variant lost convergence at 21.839 ns after the same 5,063 time points as the stepped sine, about 40 core-seconds each | no |
| 6 | same deck with the time grid moved: tstep 2.4 or 5 ps, a 4.9 ps cap, one more supply breakpoint at 0.599 or 0.600 ns, or one at 21.80 or 21.82 ns | tstep: lost at 21.839 ns as before; 4.9 ps: lost at 10.022 ns; breakpoint at 0.600 and 0.599 ns: lost at 21.8395 and 21.8400 ns; breakpoint at 21.82 and 21.80 ns: 21.839 ns passed, lost at 27.295 and 22.598 ns | no |
| 7 | solver options at tt (seed 1): `itl4=40`; `xmu=0.4` at 5 ps and `xmu=0.3` at 7 and 10 ps; `.option sparse` in place of KLU at 5, 7 and 10 ps; `reltol` 2e-3, 4e-3 and 1e-4 at 5 ps | itl4: lost at 21.839 ns; xmu: lost at 4.718, 0.623 and 0.092 ns; sparse: lost at 21.839, 0.693 and 0.779 ns; reltol: lost at 21.839, 21.839 and 12.143 ns, with 4.38 and 4.30 Newton iterations a point against 4.43 | no |
| 8 | a step schedule from the truncation-error control instead of breakpoints: a dummy 1 pF capacitor driven by a B-source of amplitude 1 mV, 10 mV or 0.1 V shaped as a Gaussian (width 0.12 of a half cycle) just after each RING1 crossing, read from the phase node, with a 15 ps cap | steps fell to 3.6 to 7 ps around the crossings, but every run lost convergence at 0.617 to 0.776 ns, at the first steps above 6 ps, where the counters start at 6.6 GHz and no stretch of a half cycle is quiet | no |

Attempt 1 is in the bench, 90.8 core-minutes for both corners on a machine with about eight runs on eight cores. The bench limit is 90 minutes, since one core runs tt in about 51 minutes here. What is left is the counting run: at tt about half the runs lose convergence at 5 ps at grid times that do not move with the seed (21.839 ns for several) and run again at 4 ps, and the nine N at two frequencies need 15.4k time points at 5 ps.

## Loop, pfdcp and output benches over their share of the CI budget

The loop, pfdcp and output benches are given 40, 15 and 8 core-minutes for their three corners, against 88.7, 30.5 and 14.2 in the clean-clone run of 331533e. Where the time goes, at tt (schematic):

| Bench | Run | Devices | Simulated | Time points | Cost |
|---|---|---|---|---|---|
| loop | settling run (bias, detector, pump, filter and converter on transistors), gear at 10 ps | about 1,040 | 418 ns | 47.0k | 11.1 min wall alone, 1.55 core-seconds a nanosecond |
| loop | open-loop and lock runs of the whole IP at 3.3 ps | about 1,460 | 13.1 and 50.1 ns | 3,959 and 15,182 | about 38 ms a time point |
| loop | seven ring runs for the band, VCTRL and trim | about 450 | 10.5 ns each | about 3,170 each | 1.8 min wall, two at a time |
| pfdcp | four ring runs for Kvco | about 500 | 8.5 ns each | about 2,900 each | 105 core-seconds |
| pfdcp | four start-ups from power-up, three sweeps and three zero runs | about 800 | 24 ns, 8.5 ns and 4.5 ns | 1.0k a sweep or zero run | 196 core-seconds |
| pfdcp | DN-first run, trim operating points, WIDE sweeps of the detector | | | | 76 core-seconds |
| output | ring deck at 5 ps and bypass deck at 10 ps | | 178 and 158 ns | 61.6k and 17.3k | 299 core-seconds (clean-clone run) |

The settling run sets half of the loop bench's cost, and its length is set by its own row: the locked cycles are counted back from its end, so a shorter run gives fewer of them. Its 10 ps cap is set by the step control, not by accuracy. At ff the three pfdcp sweeps lost the step at 10 ps at the first REF edge and ran at 2 ps (4.4k time points each, about 2 minutes each), and a retry at 5 ps lost it the same way. ngspice reported the bare input node of the bench driver, behind its 1 kOhm resistor, and the step held at 10 ps once that node carried the `{0.15f*wire}` load that every other driven net carries.

| Attempt | Change | Result (schematic) | Met |
|---|---|---|---|
| 1 | loop: settling run at gear 25 ps with `itl4=50`, also with `abstol=1e-10`, with 1 fF on EN, with EN's source resistor at 1 mOhm, or with `{0.15f*wire}` on every 1 kOhm code input | first 80 ns at tt: every variant stops at 26.04 ns on the first falling FB edge with "timestep too small" (trouble reported at EN), where 10 ps runs through in 124 core-seconds | no |
| 2 | loop: the open-loop run stops 1.5 ns after the ring has started (9.5 ns) and runs again to 13 ns only when it holds no FDIV edge; the lock run stops 0.5 ns after its tenth reference edge | tt, `signoff sim`: 2,897 and 14,732 time points against 3,959 and 15,182; first FDIV edge 8.1296 ns, 58 locked cycles, lock start 147.58 ps, model error 8.1179%, 0 miscounts and 88.124% correction as in the clean-clone run, power 2.5482 against 2.5487 mW; 1,436 core-seconds (776 s wall). ss and ff from the clean-clone lock waveforms cut at the new stop: the same counts and corrections, power 1.83057 against 1.83104 mW and 3.63629 against 3.63635 mW | no |
| 3 | pfdcp: the WIDE sweeps of the detector alone start at 4 ns instead of 24 ns, since no bias block is in their deck | 15.9k time points against 23.9k at tt; reset on-time 23.4016 ps at tt as before and 18.2844 against 18.2816 ps at ff; 378 and 776 core-seconds at tt and ff | no |
| 4 | pfdcp: the sweeps retry at 5 ps before 2 ps | ff: every sweep loses the step at 5 ps too, within 12 core-seconds, and runs at 2 ps as before | no |
| 5 | pfdcp: `{0.15f*wire}` on the bench driver's input node, with the retries of attempt 4 | ff: every sweep holds at 10 ps; 421 core-seconds against 776 (424 s wall); tt 394 core-seconds against 378; ss 358 core-seconds (457 in the clean-clone run, on a loaded machine). Figures below | no |
| 6 | attempt 5 in the pump decks alone (start-ups, sweeps and zero runs: the bench driver's input node carries `{0.15f*wire}`), retries at 5 and then 2 ps after the first step; the detector's WIDE decks and the trim decks, which the model bench runs too, keep the bare driver | `signoff sim` at tt, ss and ff, three runs at once on a machine with a load average near 6: 459, 433 and 497 core-seconds (499, 464 and 535 s wall) against 378, 457 and 776; static phase 2.9326, 3.5681 and 3.5593 ps, spur −77.408, −83.202 and −71.769 dBc, dump 5.9266, 10.2048 and 5.0398 mV, as attempt 5; reset on-time 23.4016, 32.0746 and 18.2844 ps and dead zone 13.619, 18.569 and 10.855 ps, as attempt 3 | yes |
| 7 | loop: the open-loop and lock runs of the whole IP at a 5 ps cap in place of 3.33 ps (a fiftieth of a 6 GHz period); the ring runs that choose band, VCTRL and trim unchanged | tt, `signoff sim`: 1,949 and 9,878 time points against 2,897 and 14,732, but 1,419 core-seconds for the bench against 1,436; first FDIV edge 8.1395 ns against 8.1296; the lock run, started at the VCTRL found at 3.33 ps, drifted from 36.0 to 49.2 ps over its ten cycles, so the correction read −36.3% against 88.1%, the wrong sign; settling-run figures as before | no |
| 8 | loop: the settling run's first try at a 50 ps cap, with a zero-volt PWL source (`vgrid GRID 0`, 1 kOhm to ground) whose breakpoints lie 25 ps apart from 150 ps before to 350 ps after every REF edge (both ramps of every pulse, the extra pulse included) and every nominal FB edge (FB_FIRST + k REF_PERIOD and half a period later), windows closer than 25 ps merged; a try that stalls runs again at 10, 5 and 2.5 ps throughout | tt, `signoff sim`: 34,224 time points against 47.0k, 59 locked cycles against 58, lock start 148.81 ps against 147.58, model error 7.891% against 8.118%, reset on-time 22.4 ps, power 2.5482 mW and the lock run as in attempt 2; 1,435 core-seconds (812 s wall) against 1,436, the settling run 9.9 minutes beside the lock run | no |
| 9 | attempt 8 with every window ending 150 ps after its edge | tt, the settling deck by hand beside the same deck at 10 ps throughout, one process each: 28,167 time points in 506 core-seconds against 47,021 in 688, phase error within 1.23 ps of the 10 ps run in every cycle, 59 locked cycles against 58, reset on-time 22.43 ps against 22.49. The first cycle reads 148.81 ps against 147.58, and the same deck at 2.5 ps throughout, run to 40 ns, gives 148.21. ss, `signoff sim`: 29,865 time points, 64 locked cycles against 65 in the clean-clone run of 47c26ce, lock start 171.33 ps against 171, model error 7.337% against 7.7 (7.31 to 7.49% with the typical parameters moved), power 1.9323 mW, 0 miscounts and 87.16% in the lock run, 1,258 core-seconds (723 s wall). ff, `signoff sim`: the 50 ps try stalled on the REF edge at 39.88 ns, where the step had grown to 12.4 ps between the grid and the REF source's own breakpoints, and the run at 10 ps throughout (47,978 time points) gave 61 locked cycles, lock start 125.12 ps, model error 9.531% and power 3.4710 mW, as in the clean-clone run; 2,128 core-seconds (1,213 s wall), of which the open-loop and lock runs took 15 of the 20 minutes. tt, `signoff sim` (the first try holds, the same deck as above): 28,167 time points, 59 locked cycles, lock start 148.81 ps, model error 7.897% (7.88 to 7.91% with the typical parameters moved), power 2.5482 mW, 0 miscounts and 88.12% in the lock run, 1,269 core-seconds (764 s wall) against 1,436 for attempt 2 | yes |
| 10 | attempt 8 with windows from 100 ps before to 100 ps after every edge | tt by hand, as in attempt 9: 25,010 time points in 426 core-seconds, phase error within 0.51 ps of attempt 9 in every cycle, 59 locked cycles. Not run at ss or ff: at ss the first FB edge comes about 46 ps after its nominal time and the detector's reset lasts 31 ps, so the window would end about 25 ps after the last detector edge | no |
| 11 | attempt 9 with a second 50 ps try on a 12.5 ps grid before the runs at 10, 5 and 2.5 ps throughout | ff by hand, the 12.5 ps grid on the deck of attempt 9's ff run: 43,320 time points in 770 core-seconds against 47,978 at 10 ps, 60 locked cycles against 61, first cycle 125.20 ps against 125.12, reset on-time 17.32 ps against 17.15, phase error within 1.29 ps in every cycle. ff, `signoff sim`: the 25 ps grid stalled as in attempt 9 and the 12.5 ps grid ran through, 60 locked cycles, lock start 125.20 ps, model error 8.748% against 9.531% at 10 ps (8.73 to 8.78% with the typical parameters moved), power 3.4710 mW and the lock run as in attempt 9, 1,887 core-seconds (1,032 s wall) against 2,128 | no |

Figures of attempt 5 against attempt 3, same corner, schematic (tt and ff) and the clean-clone run (ss):

| Row | tt | ss | ff | Limit |
|---|---|---|---|---|
| static_phase (ps) | 2.9326 against 3.3422 | 3.568 against 3.5926 | 3.5593 against 3.0752 | 20 |
| ref_spur (dBc) | −77.408 against −76.172 | −83.202 against −82.80 | −71.769 against −74.141 | −35 |
| pfd_reset_on (ps) | 23.374 against 23.4016 | 32.139 against 32.0746 | 18.368 against 18.2844 | 40 |
| pfd_dead_zone (ps) | 13.591 against 13.603 | 18.633 against 18.5197 | 10.938 against 10.8837 | 0 |
| dump_dn_first (mV) | 5.9266 against 5.9262 | 10.205 against 10.2032 | 5.0398 against 5.0468 | 20 |

The static phase moves by 0.41 and 0.48 ps (under 3% of its margin) and the spur by 1.2 and 2.4 dB (3 and 6% of its margin), because the zero run sits at the secant guess from the sweep and its ripple is the residue of that guess. Attempts 2, 3 and 6 are in the benches. Attempt 6 keeps the pump figures of attempt 5, whose spur moved by up to 6% of its margin, and leaves the model bench's detector and trim decks as they were, so the model's parameters do not move. The pfdcp_mismatch sweep outside CI takes the same loaded driver and was not rerun. The loop bench stays near 24 core-minutes a corner, most of it the settling run, and the output bench is unchanged: its ring deck's 5 ps cap moved the shortest half-period by 0.6 ps from 2 ps at ss, and its bypass deck stopped at ff with 20 ps.

Attempt 9 is in the loop bench. At tt and ss its first try holds, with 28,167 and 29,865 time points against 47.0k at tt at 10 ps, and the bench took 1,269 and 1,258 core-seconds (21.1 and 21.0 core-minutes). At ff the first try stalls within about a minute and the run at 10 ps throughout gives the figures of the clean-clone run of 47c26ce. Every figure stays within a cycle and 0.4 points of model agreement of that run. Attempt 11 is not in the bench, since it moved the model agreement at ff by 0.78 points and no finer run at ff was made to tell which value is right. The open-loop and lock runs of the whole IP now take longer than the settling run beside them (10.8 against 8.0 minutes at tt), so they set the bench's wall time, and at ff they took 15 of the bench's 20 minutes.

## Output clock 57 to 60% high on the real ring

CLK_OUT ran 59.7% high at ss and 6.0 GHz, so its low half-period was 67.04 ps against 70 ps (57.45% and 70.85 ps at tt). This is the output bench's steady run on the whole vco block (band 14 and 0.3265 V at ss, band 11 and 0.3778 V at tt, as the logic's search takes them and solved to 6.0 GHz), with the prescaler on CK and CKB and the retime flop and output buffer on OCK into 20 fF (`signoff sim ... output` at commit 4a41531, schematic). RING1 itself was 50.7% high. The tap's input inverter, a copy of the splitter input with 8 pull-up fins against 2 pull-down, switches well above mid-swing on RING1's slow edges, and the driver and output buffer added about one point more. The output bench judged a clock from a bench buffer through one ring stage, whose sharp edges hide the skew (76.4 to 77.2 ps), and the model took a 50% duty, so relock_pulse read 83 ps at every corner.

The splitter stays as it is, because its input node sets both CK and CKB and the overlap rows. The tap alone is changed, with a pmos dummy gate on RING1 so that RING1 keeps the 8/2 load that RING2 carries. CLK_OUT share high at 6.0 GHz on the whole vco block at the setting above (1 ps steps, 8 ns read after 2 ns, by hand, schematic):

| Attempt | Input inverter and dummy (pmos/nmos fins) | Second inverter | Driver | tt | ss | ff |
|---|---|---|---|---|---|---|
| 0 | 8/2, no dummy | 3/2 | 10/4 | 57.45% | 59.73% | 56.43% |
| 1 | 2/2, dummy 6 | 3/2 | 10/4 | 50.70% | 51.37% | 50.38% |
| 2 | 3/2, dummy 5 | 3/2 | 10/4 | | 54.14% | |
| 3 | 4/3, dummy 4 | 3/2 | 10/4 | | 53.39% | |
| 4 | 2/2, dummy 6 | 2/2 | 10/4 | 52.80% | 54.28% | 52.05% |
| 5 | 2/2, dummy 6 | 3/2 | 8/4 | 50.18% | 50.62% | 49.96% |

Attempt 5 is in the cells. At 4.0 GHz the output bench gives 50.02, 50.30 and 49.82% (signoff sim, schematic). At ss 0 °C and ff 105 °C it gives 50.55 and 49.89% at 6.0 GHz (search band, VCTRL solved, by hand, schematic), and 50.33 and 49.69% at 4.0 GHz in a band that the search would not take, since the bench's search then counted at N = 24 for every target. The ring bench at ss gives 1.318 to 7.432 GHz and 8.85% band overlap against 1.32, 7.43 and 8.82%, and at the crossing of ss with passives at 0.8 and 0 °C a band overlap of 5.135% against 5.13% (ring-crossing-overlap, unchanged). The divider, latch and divider mismatch decks drive the splitter from a ring stage and hold neither RING1 nor the tap, so their figures cannot move.

On attempt 5 the output bench's bench-clock runs gave 60.61 ps at ss (71.40 at tt, 73.48 at ff), a high half-period 170.86 ns into the run. That deck made RING1 61.4% high, and the centred tap now passes the skew, inverted, to OCK. Two ring stages ahead of the driven stage made it 71.4% high, because a driven chain adds each stage's skew where a closed ring shares it. The OUT_EN, bypass and handover runs now have the whole vco block enabled throughout, at the search band and VCTRL solved to the bench's ring period, and each ring stop with the output enabled is a short run of the whole vco block with EN falling, four of them a quarter period apart. That deck lost its step at ff 0.24 to 0.83 ns into the run with trap, under the bench's options, the ring bench's options and gmin stepping, so it runs with gear, which gave OCK's duty within 0.05 points of a 1 ps trap run.

With attempt 5 and the bench on the whole vco block, the output bench gives output_pulse 79.38, 79.82 and 78.57 ps at tt, ss and ff (the last pulse before a ring stop, high at tt and ff, low at ss), output_steady_pulse 82.94, 82.21 and 83.16 ps and output_duty 0.18, 0.62 and 0.18 points (signoff sim at commit d976488, schematic), so the three rows left the pending list. The model bench at ss measures CLK_OUT 50.30 and 50.62% high at 4.0 and 6.0 GHz and gives relock_pulse 82.1 ps (signoff sim, schematic). The bench now costs about 17 core-minutes a corner against 5, most of it the whole vco block in the OUT_EN and handover run (10 minutes at ss).

In the clean-clone run of f9fb3b4 every row that held before still holds, but the jitter estimate at ff rose from 3.68 to 3.92 ps against 4 ps. The ring moved by at most 0.02% (2.694 to 13.387 GHz over the bands at ff against 2.693 to 13.385). At N = 24 the model locked in band 7 (code 1) and in band 8 (code 0), and the estimate takes the higher, band 8 at 0.3249 V, low in its window, where the converter's share is 3.20 ps. The search counts 200 for band 8 and 183 for band 7 against its target of 192, so band 8 is the band it takes. The run folders of 6ec1466 were not kept, so which band its estimate took was not checked. The jitter row at ff now has 0.08 ps of margin. With the loop's lowest codes (0 and 1) at ff the bandwidth is 7.16 to 7.64 MHz against 7.40 to 8.32 and the loop gain −4.4 to +2.3% from the trim's aim.

## Pump gain near alignment 1.4 to 1.55 times its DC current

A locked loop sits within a few ps of alignment, where UP and DN each last about the reset on-time. There the charge into VCTRL per reference period rose by 1.40 times the DC pump current for each ps of lag at tt and by 1.55 times at ss (pfdcp bench's charge_slope by hand, 5 ps step, lags of −6 to +6 ps, schematic), and by the DC current alone once the lag passed about 15 ps. The loop budget and the model took the DC current of each code from operating points, and the model agreement row compared the model with a settling run from 150 ps, where the long pulses hide the small-signal gain, so no bench saw it. With the slope in the budget, the model bench at ss gave a loop gain 44.9 to 54.5% above the trim's aim, bandwidth 10.96 to 11.68 MHz and phase margin 57.2° (signoff sim, schematic, on commit 078c527 with the first detector). A whole-core transistor run with a different source drive, VCTRL held by a source and three periods at each lag gave 1.53 at tt and 1.78 at ss, and 13.3 MHz at ss and N = 16. That deck is not in the project, and the difference from the bench's 1.49 at ss was not traced.

The cause was in the detector. The later flop is reset from its DYN node before its Q reaches the rail, so near alignment both outputs were runts (peaks 0.643 and 0.648 V at tt, 0.612 and 0.613 V at ss). As the lag grows the earlier output fills out and the later one shrinks, so the difference of the UP and DN widths grew by 1.18 ps per ps of lag at tt and 1.26 at ss, and the on-time difference at the VCTRL switch gates by 1.30 and 1.49. The fix makes the outputs reach the rail before the reset lands: the flop's MID inverter, Q pass pair and QB inverter (N8 to N13 of pfd_flop) in slvt with their fins unchanged, and the series pull-up of the reset NOR (N1 and N2 of pfd_reset) at 2 fins in place of 3. The peaks at alignment are then 0.687, 0.650 and 0.718 V at tt, ss and ff.

Slope over DC current, from the 40 and 60 ps lags of the same run (pfdcp charge_slope by hand, schematic; tt at 0.376 V, ss at 0.33 V, ff at 0.40 V). Every device is at 20 nm and devices not named keep their sizes.

| Attempt | Change | tt code 3 | ss code 7 | ff code 1 | Other rows |
|---|---|---|---|---|---|
| 0 | first detector | 1.404 | 1.554 | 1.212 | |
| 1 | cp_steer dump-gate drivers N17 and N18 pmos_rvt 2 to 8 fins, N27 and N28 nmos_rvt 1 to 4 fins | 1.349 | 1.571 | 1.320 | the dump gates finish their swing, so their swing is not the cause; SP peaks at 0.439 V against 0.405 V |
| 2 | cp_steer VCTRL-gate drivers N13 and N14 pmos_rvt 1 to 4 fins, N23 and N24 nmos_rvt 1 to 4 fins | 1.620 | 1.760 | | the faster turn-off follows the runt more closely |
| 3 | pfd_reset N1 and N2 3 to 2 fins | 1.133 | 1.259 | | |
| 4 | as 3, and pfd_flop N8 pmos_rvt 3 to 6 fins, N10 nmos_rvt and N11 pmos_rvt 2 to 4 fins | | 1.076 | | reset on-time about 45 ps at ss, over 40 ps |
| 5 | pfd_reset N1 and N2 at 1 fin | | 1.071 | | reset on-time about 51 ps at ss |
| 6 | pfd_flop N8, N10 and N11 lvt, NOR at 3 fins | | 1.272 | | reset on-time about 36 ps at ss |
| 7 | as 6 in slvt | | 1.153 | | reset on-time about 39 ps at ss |
| 8 | pfd_flop N8 to N13 slvt, NOR at 3 fins | | 1.210 | | reset on-time about 33 ps at ss |
| 9 | as 8 with the NOR at 2 fins (in the cells) | 1.076 | 1.084 | 1.108 | every pfdcp row holds at tt, ss and ff |

The on-times of attempts 3 to 8 are the UP width at a 40 ps lag less the lag, by hand, which read 0.4 to 1.1 ps above the bench row wherever both exist. With attempt 9 the pfdcp bench (signoff sim, schematic) gives a reset on-time of 28.1, 38.2 and 22.4 ps at tt, ss and ff against 23.4, 32.1 and 18.3 ps, so the reset at ss has 1.8 ps left below its 40 ps limit. Its DN-first DMP error at ff rose from 5.0 to 10.3 mV. The pfdcp mismatch sweep was not rerun on attempt 9.

With attempt 9 and the slope in the budget, the model bench (signoff sim, schematic, slope at every chosen code) gives a slope of 1.073 to 1.085 times the DC current at tt, 1.064 to 1.082 at ss and 0.993 to 1.089 at ff, bandwidth 7.78 to 8.12, 7.67 to 8.18 and 7.40 to 8.32 MHz, phase margin 62.2, 61.5 and 59.3°, a loop gain 10.8, 9.8 and 11.5% above the trim's aim, and jitter 3.59, 3.91 and 3.68 ps (3.70, 4.00 and 3.86 ps with the first detector and the DC current). The loop bench gives 50, 48 and 55 locked cycles against 59, 64 and 61, a correction of 79, 77 and 86% in the ten-cycle transistor run against 88, 87 and 94%, and model agreement of 4.5, 4.3 and 6.0% against the settling run. Against the ten-cycle transistor run the model with the measured gain agrees to 7.0, 9.0 and 7.8%. On the first detector at tt the same comparison gave 5.2% with the measured gain of 1.40 and 17.7% with the DC current alone (the loop bench's lock run, model rerun by hand with cp_gain at 1).

## Whole CI over 300 core-minutes

The clean-clone `.ci/run` of 331533e spent 516 core-minutes (4,848 s on 8 cores) against 300, with the divider mismatch bench now inside it. Cause: every row keeps its points, and the decks are set by BSIM-CMG evaluations, so the bench cut so far came from shorter decks alone.

| Attempt | Change | Result (clean-clone run or bench run, schematic) |
|---|---|---|
| 1 | ring, ring_start and ring_drift on stepped band decks, converter preset | about 270 to 83 core-minutes for the 21 runs |
| 2 | divider counting in one stepped run per point, doubled-wire points counting only; divider mismatch inside the sign-off | divider 107 to 77 core-minutes; divider mismatch 119 core-minutes for tt and ss, no cheaper than the sweep outside CI |
| 3 | model bench band runs shortened, bias fault aimed at a cheap row | model 44 to 16 core-minutes a corner; the fault stays on bandwidth_high, because one circuit fault must move a row of the model, so it costs 47 core-minutes |
| 4 | source-stepped operating points and one settling period after a band step in the ring benches, ring_start from three stretches of the count; shorter reach note and toggle stretch in the divider bench; divider mismatch overlap at 1 ps with crossings from a cubic, one ngspice run at a time; shorter jitter starts and forcing run in the model bench; shorter open-loop and lock runs in the loop bench; WIDE sweeps from 4 ns in the pfdcp bench (each entry above) | clean-clone run of 47c26ce: 418 core-minutes (5,266 s on 8 cores), SIGNOFF OPEN, every figure within a small share of its margin of the run of 331533e; ring benches 83 to 50, divider 77 to 59, divider mismatch 119 to 93, loop 89 to 76, model 48 to 40, pfdcp 31 to 25, the bias fault 47 to 55 (its ff run 26 core-minutes against 14 without the fault) |
| 5 | the model bench's bias and comparator runs retry at 10 ps before 2 ps; the pfdcp bench's pump decks with the wire load on the bench driver's input node; the ring bench's band sweeps counted over exactly four periods from either edge on shorter stretches; the loop bench's settling run at up to 50 ps between detector edges (each entry above) | clean-clone run of f5582a5: 442 core-minutes (5,279 s on 8 cores), SIGNOFF OPEN, faults 3 of 3 caught; the bias fault 49.0 against 54.7 (its ff run 18.2 against 26.3), loop 77.2 against 76.0 (tt and ss 24.1 and 23.4, ff 29.7, where the quiet try stalls), ring 32.6 against 33.1, pfdcp 24.4 against 24.6, model 44.1 against 39.6. Benches whose decks did not change cost more than in the run of 47c26ce (divider 67.4 against 58.8, divider mismatch 103.8 against 92.7, output 15.5 against 13.0), with a load average of up to 13 on the 8 cores, so the run-to-run scatter of about 10% is larger than what these attempts saved |
| 6 | the pump, bias and filter comparators drawn with m= (entry below, not kept); the divider bench's prescaler reach note dropped; the flow bench and its fault added | merged: pfdcp at tt 252 against 548 core-seconds and loop 858 against 1,578, but two operating points of the model bench lost, so reverted. Clean-clone run of 569fe1c: 450 core-minutes (5,080 s on 8 cores), SIGNOFF OPEN, faults 4 of 4 caught; divider 60.6 against 67.4, the flow bench 8.8 and its fault 8.1, the bias fault 39.5 against 49.0, loop 78.0 against 77.2, model 46.4 against 44.1 |

The clean-clone run of 6ec1466 spent 575 core-minutes (6,081 s on 8 cores, SIGNOFF OPEN, faults 4 of 4 caught). It adds the pump's charge-slope runs to the model bench (82.0 against 46.4 core-minutes) and the loop bench (94.2 against 78.0), and through the model bench to the bias fault (56.3 against 39.5), while benches that did not change cost 13 to 27% more than in the run of 569fe1c (divider 76.7 against 60.6, divider mismatch 120.4 against 106.1), so the machine's load moved them more than in earlier runs. This is no attempt at the budget.

The clean-clone run of f9fb3b4 spent 470 core-minutes (4,850 s on 8 cores, SIGNOFF OPEN, faults 4 of 4 caught). The output bench on the whole vco block costs 53.5 against 19.2 core-minutes, while benches that did not change cost 15 to 30% less than in the run of 6ec1466 on a less loaded machine. This is no attempt at the budget either.

The largest shares left are the divider mismatch bench (104 in the run of f5582a5, most of it the counting run at its 5 ps cap), the loop bench (77, where the whole-IP open-loop and lock runs at 3.33 ps now cost as much as the settling run, and a 5 ps cap there lost lock, loop attempt 7) and the divider bench (67, its counting deck again). Both counting decks lose convergence above a 5 ps step, and at tt 9 of 20 mismatch seeds lost it at 5 ps at 21.839 ns whatever the seed, where ngspice names the sine-driven RING1 node (seed 1 at tt, counting deck run by hand, schematic). A counting input whose phase is a known function of time, moved breakpoints, solver options and a step schedule from the truncation-error control did not remove those losses (divider mismatch attempts 5 to 8). Not tried yet: the loop bench's transistor runs from a state preset in lock (at most about 10 of its 58 transistor nanoseconds), and a counting run split into stretches that each start from the node voltages at the end of the one before, so that a lost convergence costs one stretch and not the whole run.

## Pump, bias and filter comparators drawn with m= lose operating points

The repeated units of the pump, the bias and the window comparators were drawn as single kit devices with m= (commits 44ff05c and c1c0ccd, reverted after the runs below). In the pump the 32 source bias replicas became `cp_mirror` with m=32, the 24 fixed units and the trimmed units of bits 4 to 1 became cells `cp_unit24`, `cp_unit16`, `cp_unit8`, `cp_unit4` and `cp_unit2` (the stack of `cp_unit`, l=40n, sink 1 and 2 fins, source 2 and 4 fins, with m equal to the count), and the 24 amplifier slices became `cp_ampslice` with m=24, every private wire load with the same m and the shared loads on SN and SP with one for each group of eight (665 devices to 115). In `bias_vr` NP1 and NP2 took m=2, NP3 and NP4 m=8, and NP5, NN1, NN2, NN4 and NN5 m=4 (59 devices to 28). In `lpf_cmphi` the load diodes NPA and NPB took m=8, the cross-coupled loads NPXA and NPXB m=9 and the input pair NNA and NNB m=16, and in `lpf_cmplo` NPA and NPB m=16, NNA and NNB m=8 and NNXA and NNXB m=9 (195 devices to 75). Expanded by m each netlist equals the unit-device netlist device by device.

| Bench at tt (schematic, signoff sim) | Unit devices | Merged |
|---|---|---|
| pfdcp, core-seconds | 548 | 252 (pump, bias and comparators), 242 (pump alone) |
| pfdcp, static phase and spur | 2.93 ps, −77.41 dBc | 3.35 ps, −76.86 dBc, all at VHI − 20 mV, where the same zero-charge point at a 1.25 ps step gives 2.782 ps unmerged and 2.788 ps merged |
| pfdcp, reset on-time, dead zone, DN-first | 23.40 ps, 13.62 ps, 5.93 mV | 23.40 ps, 13.60 ps, 5.93 mV |
| bias, pump_current_r | 182.508 mV | 182.507 mV |
| loop, core-seconds | 1,578 | 858 |
| loop, locked cycles, lock start, model agreement, power | 59, 148.8 ps, 7.897%, 2.548 mW | 59, 148.8 ps, 7.897%, 2.548 mW |
| model, core-seconds | 1,000 | 600 (failed, below) |

The loop bench met every row at ss and ff as well (64 and 60 locked cycles, model agreement 7.34 and 8.91%), the pfdcp bench at ss and ff (static phase 3.57 and 3.55 ps) and the bias bench at ss and ff (175.677 and 191.934 mV, as before). Two operating points were lost:

- With both comparators merged, the model bench's comparator-offset deck (`window_offsets`, NBIAS from a source, VCTRL at VMID, gear, rshunt 1e10) went to NaN on every filter node at tt and ff and stopped at its first time point with trouble at `xlpf.vhi`, with 100 or 200 gmin steps, source stepping alone, noopiter and itl1 = 500 alike. With either comparator back in its unit form the deck found VHI at 0.476 V at tt. At ss the whole model bench passed with everything merged (jitter 3.9972 ps, as before).
- With the comparators back in unit form and the pump merged, the jitter estimate's pump noise deck at ff (TRIM 0, VCTRL 0.325 V) found its first operating point with UP on and lost the second with both UP and DN on: dynamic and true gmin stepping and source stepping failed. The likely cause is the floating source and sink nodes of the trim units that are off: each merged node keeps one rshunt of 1e10 ohm against m devices' leakage, where the unit netlist had one for each unit, so the merged netlist is not the same circuit at nodes that only the shunt holds.

Both forms are kept as unit devices until the merged form finds these operating points at every corner, and the bias with them, since the faulted model run at three corners was not tried on it. Next to try: a shunt on each merged floating node scaled with m, or the off units' gates tied so that no node floats.

## Logic slack at the slow corner after routing

The first routed logic (`flow/run.sh`, stock OpenROAD flow for asap7, timed at the slow and fast corner with a 5% derate) missed setup at the slow corner. Each line is one flow run on this machine.

| Attempt | Change | Worst setup slack, slow corner | Cause |
|---|---|---|---|
| 1 | first constraints | −347.7 ps | RST_N, an input on REF with 800 ps of input delay, reached the FP registers under the 500 ps bound of the REF-to-FP crossings |
| 2 | RST_N to the FDIV and FP registers under a 1 ns bound from the pin | −276.8 ps | the FP counts were summed on REF under the same 500 ps bound, although they are read a reference period or more after their last change; and the 11-bit saturating FP counter took 720 ps at 2 GHz |
| 3 | the counts to the adder under a 4 ns bound; synthesis mapped for a 500 ps clock (ABC_CLOCK_PERIOD_IN_PS) | −197.7 ps | the FP counter's increment and its all-ones test in one cycle |
| 4 | each FP counter split into four low bits and seven upper bits that take a registered carry one edge later (`rtl/fwdclk_fcount_edges.sv`); outputs on REF given 400 ps of output delay in place of 800, since LOCK and OUT_EN from the FDIV register missed the 1 ns FDIV-to-REF bound by 17 ps with 800 | −11.2 ps | the all-ones test of the seven upper bits still in series with the low bits' stop |
| 5 | the upper bits' all-ones flag registered, since they change only on the edge after the low bits wrap | +40.1 ps, hold +19.8 ps at the fast corner | met; the logic bench's counter cases, with new cases through every carry and with both counts saturated, pass (12 checks, no failure) |
