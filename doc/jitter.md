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

Runs of `model/jitter.py` at N = 24 with the typical loop (Kvco 5.3 GHz/V, R, C1 and C2 scaled by the corner), schematic, ps rms:

| Corner | Γrms | Ring gain by ISF (GHz/V) | Ring (V-I of it) | Pump | Resistor | PFD, divider | Total |
|---|---|---|---|---|---|---|---|
| tt | 1.29 | 5.66 | 8.39 (8.17) | 0.26 | 0.48 | 0.07 | 8.41 |
| ss | 1.22 | 5.25 | 10.98 (10.70) | 0.23 | 0.66 | 0.08 | 11.01 |
| ff | 1.32 | 5.82 | 8.00 (7.79) | 0.28 | 0.46 | 0.06 | 8.02 |

The ss run used band 14 at 0.3145 V with TRIM 9 (Icp 40.4 µA) and a 51 ps reset on-time, and the ff run band 7 at 0.3847 V. Every corner misses the 4 ps limit, and the V-I converter's noise sets the figure (see the design failures).
