# Random jitter

The random jitter of CLK_OUT from 1 to 125 MHz is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient. `model/jitter.py` makes it at one corner from the lock point (band and VCTRL), the pump current and trim code, the filter's R and C1, the reset on-time and the loop's open-loop gain G. The model bench calls it with the loop it has measured, and `make jitter CORNER=tt` runs it alone with the typical loop. A corner takes about 3 minutes with two ngspice runs at a time.

## Sources

| Source | Simulation | Shaping |
|---|---|---|
| ring stages, thermal and flicker | impulse sensitivity from 24 kicks of 0.2 fC into the first stage output, in one transient of the vco block against a run without kicks; .noise of one stage with its input and output held at each kicked state | 1/(1+G) |
| V-I converter | .noise of the converter, NB and PB weighted by the ring's frequency slopes | 1/(1+G) |
| pump | .noise of the current into VCTRL with both sources on, gated by the reset on-time | G/(1+G) |
| filter resistor | 4kTR through the R–C1 branch, as a current beside the pump | G/(1+G) |
| PFD and divider | estimate without a simulation: ten gates, each with the white edge noise of one ring stage | G/(1+G) |

The kicks are 1/24 of a cycle apart, so their phases cover the cycle. A kick's phase step is the change in the mean offset of all stage edges between kicks, and its ratio to the charge is the sensitivity h in rad/C (Γ = h·C·VDD). Each stage adds (2πf)⁻² times ⟨h√S(f)⟩² + ⟨h²S(f0)⟩ − ⟨h√S(f0)⟩², where S is the held stage's current noise, f0 the ring frequency and ⟨ ⟩ the mean over the cycle, following Hajimiri and Lee's time-variant phase noise model. The V-I converter drives all three stages, so its noise moves the frequency through the slopes 3⟨h·g⟩/2π, where g is the stage current's slope against NB or PB. The same slopes give the ring's gain from VCTRL, which is printed as a check against the measured Kvco. With a duty d equal to the on-time times 250 MHz, the pump's noise becomes d²·S(f) + (d − d²)·S(250 MHz). Pump and resistor noise reach the output phase through 2πN/Icp, and edge noise σ on every reference edge through (2π f_out)²·2σ²/f_ref.

The estimate stops with an error when a simulation fails or a measure or file is missing, when the ring runs more than 2% from N × 250 MHz, when kicked and reference edges do not pair or edges scatter between kicks by more than a tenth of the rms kick shift, when a held state's capacitance, current slope or noise lies far from the median of all states, when the pump does not show both sources on, or when the ring's gain from the sensitivity is not positive. Doubling the kick to 0.4 fC changed the rms sensitivity by 0.1% at tt.

Note that the stage decks hold one stage without the next stage's gates, because ngspice's default solver returned false currents at one ff state with them. The node capacitance used for Γ is therefore about a tenth low.

## Results

The kicked and reference transients load CK and CKB with the prescaler and OCK with the retime flop, the output buffer and 20 fF, as at the top level.

Runs of `model/jitter.py` at N = 24 with the typical loop (Kvco 5.3 GHz/V, R, C1 and C2 scaled by the corner), schematic of the quiet V-I converter, ps rms:

| Corner | Γrms | Γdc | Ring gain by ISF (GHz/V) | Ring (stages, V-I) | Pump | Resistor | PFD, divider | Total |
|---|---|---|---|---|---|---|---|---|
| tt | 1.07 | +0.50 | 2.27 | 1.86 (1.51, 1.09) | 0.26 | 0.48 | 0.06 | 1.94 |
| ss | 1.23 | +0.013 | 5.40 | 3.12 (2.18, 2.23) | 0.25 | 0.54 | 0.09 | 3.18 |
| ff | 1.34 | +0.002 | 6.50 | 3.52 (1.99, 2.90) | 0.28 | 0.46 | 0.07 | 3.56 |

The tt run locks band 11 at 0.3692 V the ss run band 14 at 0.3254 V and the ff run band 8 at 0.3249 V. The ss and ff runs pass the gain check. The tt run's ring gain by the ISF is less than half the measured Kvco, and Γdc is far from zero, so the sensitivity from the kicks is not taken as valid for this converter and the 1.94 ps is not used. Sixteen of the 24 kicks move the edges early, by up to 480 fs, and the rest late by at most 125 fs, and a line fitted to the edges between kicks gives the same shifts, so the mean comes from the kicks themselves and not from a slow drift. The cause is not found. The converter noise of the committed cell, weighted by the frequency slopes of a kicked run that passed the gain check (the same converter with a 1 MΩ, 1 pF floor filter and its first amplifiers, Γdc +0.008, ring gain by ISF 5.79 GHz/V at tt), gives 2.32 ps from the V-I converter, and with 1.96 ps from that run's stages 3.09 ps in total at tt.

The first converter gave 8.41, 11.01 and 8.02 ps at tt, ss and ff, 8.17, 10.70 and 7.79 ps of it from the converter (see the design failures).
