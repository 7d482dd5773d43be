# Random jitter

The random jitter of CLK_OUT from 1 to 125 MHz is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient. `model/jitter.py` makes it at one corner from the lock point (band and VCTRL), the pump current that the locked loop sees (its charge slope near alignment) and the trim code, the filter's R and C1, the reset on-time and the loop's open-loop gain G. The model bench calls it with the loop it has measured, and `make jitter CORNER=tt` runs it alone with the typical loop. A corner takes about 3.5 minutes with two ngspice runs at a time, plus the lock search away from tt.

## Sources

| Source | Simulation | Shaping |
|---|---|---|
| ring stages, thermal and flicker | impulse sensitivity from 24 kicks of 0.2 fC into the first stage output, in one transient of the vco block against a run without kicks; .noise of one stage with its input and output held at each kicked state | 1/(1+G) |
| V-I converter | .noise of the converter, NB and PB weighted by the ring's frequency slopes | 1/(1+G) |
| pump | .noise of the current into VCTRL with both sources on, gated by the reset on-time | G/(1+G) |
| filter resistor | 4kTR through the R–C1 branch, as a current beside the pump | G/(1+G) |
| PFD and divider | estimate without a simulation: ten gates, each with the white edge noise of one ring stage | G/(1+G) |

Before the kicks, two transients of the vco block without kicks, at VCTRL and at VCTRL + 10 mV, give the ring's own period and its measured gain from VCTRL. The kicks are spaced by 4 + 1/24 of that period, so their phases step by 1/24 of a cycle and cover it. Spacing them by the lock period instead fails where the ring runs slightly off it: at 0.56% slow, each kick steps only 0.019 of a cycle and the 24 kicks sample half of it. A kick's phase step is the change in the mean offset of all stage edges between kicks, and its ratio to the charge is the sensitivity h in rad/C (Γ = h·C·VDD). Each stage adds (2πf)⁻² times ⟨h√S(f)⟩² + ⟨h²S(f0)⟩ − ⟨h√S(f0)⟩², where S is the held stage's current noise, f0 the ring frequency and ⟨ ⟩ the mean over the cycle, following Hajimiri and Lee's time-variant phase noise model. The V-I converter drives all three stages, so its noise moves the frequency through the slopes 3⟨h·g⟩/2π, where g is the stage current's slope against NB or PB. The same slopes give the ring's gain from VCTRL by the ISF, which is checked against the measured gain. With a duty d equal to the on-time times 250 MHz, the pump's noise becomes d²·S(f) + (d − d²)·S(250 MHz). Pump and resistor noise reach the output phase through 2πN/Icp, and edge noise σ on every reference edge through (2π f_out)²·2σ²/f_ref.

The estimate stops with an error when a simulation fails or a measure or file is missing, when the ring runs more than 2% from N × 250 MHz, when kicked and reference edges do not pair or edges scatter between kicks by more than a tenth of the rms kick shift, when the kick phases leave a gap wider than 2.5/24 of the cycle, when a held state's capacitance, current slope or noise lies far from the median of all states, when the pump does not show both sources on, or when the ring's gain by the ISF is not positive or lies more than 15% from the measured gain. The model bench then prints no rj_ps at that corner, so the jitter row fails without a figure. Doubling the kick to 0.4 fC changed the rms sensitivity by 0.1% at tt.

Note that the stage decks hold one stage without the next stage's gates, because ngspice's default solver returned false currents at one ff state with them. The node capacitance used for Γ is therefore about a tenth low.

## Results

The kicked and reference transients load CK and CKB with the prescaler and OCK with the retime flop, the output buffer and 20 fF, as at the top level.

Runs of `model/jitter.py --corner C` at N = 24 with the typical loop (Kvco 5.3 GHz/V, R, C1 and C2 scaled by the corner) on the schematic of the quiet V-I converter as committed (attempt 8 in the design failures), with the kicks spaced by the free-running period, in ps rms:

| Corner | Band, VCTRL | Stages | V-I | Pump | Resistor | PFD, divider | Total | Γrms | Γdc | Ring gain by ISF, measured (GHz/V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 11, 0.3692 V | 1.95 | 2.27 | 0.26 | 0.48 | 0.08 | 3.04 | 1.32 | +0.005 | 5.69, 5.66 |
| ss | 14, 0.3254 V | 2.18 | 2.23 | 0.25 | 0.54 | 0.09 | 3.18 | 1.24 | +0.010 | 5.40, 5.21 |
| ff | 8, 0.3249 V | 1.99 | 2.90 | 0.28 | 0.46 | 0.07 | 3.56 | 1.35 | −0.001 | 6.50, 6.37 |

The stage and V-I columns are the ring's own noise after the loop, and their root sum of squares is the ring's share of the total. The tt run uses the typical lock point, at which the ring runs at 5.959 GHz, 0.69% below 6 GHz. The ss and ff runs search their own lock point. The model bench was not run on these cells.

An earlier estimate at tt, on attempt 7 of the converter, spaced the kicks by the lock period. Its ring ran 0.56% slow, so the kicks sampled only the phases from 0.76 to 0.25 of the cycle, and it gave Γdc +0.50, a ring gain by the ISF of 2.27 GHz/V and 1.94 ps. In its reference and kicked runs the kicked edges hold their offset from the reference edges within about 1 fs between kicks, and the mean NB and PB agree within 0.05 mV, so neither a slow drift nor a disturbance of the converter caused it.

The first converter gave 8.41, 11.01 and 8.02 ps at tt, ss and ff, 8.17, 10.70 and 7.79 ps of it from the converter (see the design failures).
