# Blocks and conventions

fwdclk is built from leaf cells drawn in xschem (`cells/*.sch`) and blocks written as SPICE subcircuits (`blocks/*.sp`) that instantiate them. `make netlists` writes each leaf cell to `build/cells/NAME.spice` and checks it with `tools/netcheck.py`. A block file never includes the leaf cells itself: a deck includes the cells (signoff's `$SIGNOFF_NETLIST`, or `build/cells/*.spice` when run by hand) and then the blocks it needs.

## Conventions

| Item | Rule |
|---|---|
| cell names | lower case, prefixed by the block (`vco_stage`, `psc_latch`) |
| supplies | `VDD` and `VSS`, the last two ports of every cell and block, in that order |
| buses | one port a bit, least significant bit last in the name (`BAND3 BAND2 BAND1 BAND0`) |
| devices | `cells/devices/nfet.sym` and `pfet.sym`, models `nmos_rvt` and `pmos_rvt` unless a comment gives the reason for another flavour; `nfin` is a whole number and `l` is 20n or longer |
| instance names | devices start with `N`, as BSIM-CMG instances must in ngspice |
| wire load | every net that a cell drives (each output and each internal node) carries `{0.15f*wire}` to `VSS` inside that cell; a block adds it only on nets that no cell drives |
| passives | ideal, written `{3k*rscale}` and `{48p*cscale}` |
| sizing notes | a short text beside every device in the schematic gives the reason for its size |
| repeated instances | written out one by one, never with `m=` |

## Supply and bias plan

| Quantity | Value at tt | Notes |
|---|---|---|
| VDD | 0.70 V | 0.665 V at ss, 0.735 V at ff |
| VCTRL window, VLO to VHI | 0.32 to 0.68 of VDD (0.224 to 0.476 V) | `lpf_ladder` taps |
| V1, VMID, V2 | 0.356, 0.50 and 0.644 of VDD | trim and force taps |
| NBIAS | gate of the bias block's nmos_rvt diode, l = 40n, nfin = 4, carrying 10 µA | V/R reference, so the pump current times the filter resistor holds over the passive spread |
| PBIAS | gate of a pmos_rvt diode, l = 40n, nfin = 4, carrying 10 µA | same current |

## Blocks

| Block | File | Ports | Function |
|---|---|---|---|
| bias | `blocks/bias.sp` | EN NBIAS PBIAS VDD VSS | beta multiplier with start-up, and the V/R reference |
| pfd | `blocks/pfd.sp` | REF FB UP UPB DN DNB WIDE WCLR VDD VSS | tri-state detector with reset delay; WIDE set when UP or DN outlasts the window, cleared by WCLR |
| cp | `blocks/cp.sp` | UP UPB DN DNB HOLDUP HOLDDN DUMP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NBIAS VCTRL VDD VSS | current-steering pump, Icp = Iu (24 + TRIM), replica-bias amplifier holding the dump node at VCTRL |
| lpf | `blocks/lpf.sp` | VCTRL VZ FORCE SEL1 SEL0 HOLDUP HOLDDN NBIAS VDD VSS | 3 kΩ, 48 pF and 2 pF, comparators against VLO and VHI, forcing of VCTRL and VZ to V1, VMID or V2 |
| vco | `blocks/vco.sp` | VCTRL BAND3 BAND2 BAND1 BAND0 EN NBIAS CK CKB OCK VDD VSS | V-I converter, three starved stages with 15 capacitor segments each, the CK/CKB splitter, and the tap that gives OCK from RING1, switching at mid-swing |
| prescaler | `blocks/prescaler.sp` | CK CKB MC FP VDD VSS | 4/5 prescaler: (DP)² 2/3 core and asynchronous ÷2; MC high divides by 5 |
| swallow | `blocks/swallow.sp` | FP NB2 NB1 NB0 NA1 NA0 MC FDIV VDD VSS | program counter B (4 to 6) and swallow counter A (0 to 3); FDIV one FP period wide |
| retime | `blocks/retime.sp` | CK D Q CLR VDD VSS | flop on the falling edge of CK, cleared while CLR is high |
| outbuf | `blocks/outbuf.sp` | CK REF ENV ENR OUT VDD VSS | gated ring clock ORed with gated REF, tapered into 20 fF |

The divide ratio is N = 4B + A with NB = B and NA = A in binary, so N = 24 is B = 6, A = 0.

| N | 16 | 17 | 18 | 19 | 20 | 21 | 22 | 23 | 24 |
|---|---|---|---|---|---|---|---|---|---|
| B | 4 | 4 | 4 | 4 | 5 | 5 | 5 | 5 | 6 |
| A | 0 | 1 | 2 | 3 | 0 | 1 | 2 | 3 | 0 |

BAND = 0 is the slowest band (all 15 capacitor segments on) and BAND = 15 the fastest (none on).

## Real-number model parameters

The model bench measures every block on transistors at the corner it runs, and writes the model's include file (`fwdclk_params.svh` in its run folder) from those runs before the model runs with the logic. The committed `model/fwdclk_params.svh` holds typical values at tt for testbenches run by hand, the logic bench and the loop bench's step comparison, with the prescaler reach measured at tt.

| Parameter | Block run in the model bench | tt | ss | ff |
|---|---|---|---|---|
| ring frequency of each band at VLO, VMID and VHI | vco with the top level's clock loads, bands stepped from 15 down in two runs a tap, 50 points a period | 1.813 to 9.876 GHz | 1.319 to 7.438 GHz | 2.694 to 13.387 GHz |
| pump current of each trim code, UP and DN | operating points of the pump bench's trim sweep | Iu 1.524 µA | Iu 1.220 µA | Iu 2.002 µA |
| pump gain near alignment (cp_gain, CP_SPAN_PS) | the pump bench's charge_slope: charge per period at lags of −6 to +6 ps and 40 ps, at the lowest and highest code the trim chooses, VCTRL at its lock point | 1.053 and 1.067 times DC (codes 2 and 4), span 0 and 7.0 ps | 1.076 and 1.078 (codes 5 and 8), 0 ps | 0.971 and 0.996 (codes 0 and 1), 0 ps |
| CLK_OUT share of the period high (OUT_DUTY_LOW, OUT_DUTY_HIGH) | the output bench's steady run of the whole vco block at the band the search takes and the lock VCTRL of N = 16 and 24 | 50.02 and 50.18% | 50.30 and 50.62% | 49.82 and 49.96% |
| reset on-time and WIDE window | the pump bench's coarse and fine feedback-lag sweeps | 28.1 and 238 ps | 38.2 and 341 ps | 22.4 and 186 ps |
| comparator delay, HOLDUP and HOLDDN | VCTRL stepped 20 mV past each window tap, bias from power-up | 958 and 980 ps | 1120 and 1234 ps | 752 and 749 ps |
| comparator trip offset, VHI and VLO side | VCTRL ramped at 0.5 mV/ns across each tap, NBIAS held at the bias block's settled level | +3.41 and −3.41 mV | +3.38 and −3.58 mV | +3.01 and −2.97 mV |
| forcing time constant, VCTRL and VZ | VCTRL and VZ forced from VLO to VMID, time to 5% of the step over ln 20 | 8.11 and 3.33 ns | 11.95 and 5.25 ns | 5.13 and 2.05 ns |
| bias start | bias from EN with the pump dumped on NBIAS, to 1% | 26.8 ns | 36.0 ns | 17.6 ns |
| modulus-control loop delay | divider at 6.6 GHz through N = 16 to 24 | 0.641 cycles | 0.857 cycles | 0.502 cycles |
| CK to FP and FP to FDIV delay | same divider run, median over its edges | 53.0 and 37.1 ps | 70.3 and 49.5 ps | 41.3 and 29.3 ps |
| prescaler reach, and counted edges per input edge above it | the reach run (`benches/reach.py`) at 7.5, 9.0, 10.5, 12.0 and 13.5 GHz | 13.5 GHz | 10.5 GHz; 0.61 at 12.0 GHz, 0 at 13.5 GHz | 13.5 GHz |

The ring, pump-gain and output-duty rows come from the model bench in the clean-clone run of f9fb3b4 (schematic).

The window comparators have no mismatch in these decks, so the bench gives the model their systematic trip offset. Their random offset, 8.6 mV at one sigma, is held by the guard between the window taps and the forcing taps and is followed on its own pending row. The comparator offset ramp leaves the comparator's own delay at 0.5 mV/ns in the figure, under 0.7 mV at every corner.

Above the reach the model's prescaler counts each input edge as the share of an edge that the transistor prescaler counted at the next measured frequency up, so a band beyond the reach divides by as much more as the circuit did, or stops. The reach run drives the prescaler as the divider bench does, from a ring stage through the splitter with the swallow counters at N = 18, and steps the input frequency within one transient. The model counts the ring's cycles in each reference period while LOCK is high, so a lock at a multiple of N × REF counts as a slip. With BAND_OVR on every band at N = 16 and N = 24, the model bench saw no false lock at tt, ss or ff.

Four figures stay at their typical values at every corner, and the bench names them in a note: the detector's clock-to-Q (15 ps), the ring's start after EN (3.4 ns), the retime delay (20 ps) and the output buffer delay (25 ps). The prescaler core takes MC two input cycles into each output cycle by its structure. With all four halved and then doubled, the model runs on the tt block measurements gave the same bandwidth (7.13 to 7.53 MHz), phase margin (62.4 deg), relock (1.79 us), shortest half-period (83 ps), loss of lock (4.21 periods) and false lock (0), and a cold start of 2.69 and 2.72 us against 2.66 us. The tap's delay from CK to OCK (25 ps) also stays typical. It moves both edges of OCK alike, and it was not halved or doubled.

## Model bench cost

| Run, schematic | tt | ss | ff |
|---|---|---|---|
| whole bench, wall, 7.5 guessed periods a band and a 1.5 ns ring start | 10.9 min | 10.0 min | 11.5 min |
| whole bench, core-minutes, same runs | 21.2 | 19.3 | 22.3 |
| whole bench, wall, stretches cut as below | 7.9 min | 7.4 min | 7.8 min |
| whole bench, core-minutes, same runs | 15.3 | 14.3 | 15.2 |
| time points of every transient, before and after | 151k, 138k | 158k, 143k | 153k, 140k |
| time points of the ring band runs, before and after | 38.4k, 27.4k | 45.0k, 32.6k | 35.7k, 24.8k |

The machine ran other simulations beside these, and the speed of one core moved by about a fifth from run to run, so the time points are the steadier measure of a change. The same code at ss took 10.4 min and 20.3 core-minutes under the heaviest load and 7.4 min and 14.3 core-minutes on a quieter machine, with every figure equal.

The planted fault of the halved bias resistor, applied to a copy and run at tt, took 10.3 min and 20.1 core-minutes and gave a greatest bandwidth of 15.53 MHz against 12 MHz.

At tt the longer runs took, in seconds of one core: ring bands 432, reach 125, bias start 75, pump and detector 73, divider 68, comparator delays, offsets and forcing 56, the model in Icarus 106 and the jitter estimate about 370. The ring bands run stepped, eight bands to a run. After each band change the fast half (bands 15 to 8) skips two periods and the slow half one, at least two periods are measured, and the first band's stretch holds the ring's start with no extra settling. Each stretch of the longer runs' records, read again over its shorter length, gave every band at every tap of tt, ss and ff within 0.04% of its former frequency, and the runs themselves moved no band by more than 0.03% at tt, ss and ff. One period skipped in the fast half left bands 12 and 14 unsettled at VMID and VHI. The jitter estimate's gain run, which only checks the sensitivity, ends four ring cycles after its settling instead of sixteen and gave the same gain (5.671, 5.207 and 6.367 GHz/V at tt, ss and ff). Its free-running, kicked and reference runs are unchanged. The jitter moved from 3.7006 to 3.7016 ps at tt, where the lock point moved from 0.3767 to 0.3766 V with the band frequencies, from 3.9971 to 3.9972 ps at ss and from 3.858 to 3.857 ps at ff, both at the same lock point (0.3260 and 0.3252 V). The jitter estimate spaces its kicks two ring periods apart instead of four, which gave 3.701 ps at tt against 3.700 ps at the same lock point.

The jitter estimate's four ring transients (34k time points at tt) are now the largest part of the bench, followed by the ring band runs (27k), the pump bench's lag sweeps (24k), the reach run (20k) and the bias, comparator, offset and forcing runs (25k, on smaller decks). With the jitter at ss 0.003 ps inside its limit, the kick and free-running decks stay as they are until a shorter deck can be shown to hold the figure at the same lock point.
