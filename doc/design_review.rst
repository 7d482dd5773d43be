Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by hand and by
arithmetic, and a second reading of the revised plan added findings 12 to 19. Each finding below was fixed in the plan,
and where a later finding changes an earlier fix the later one stands (the bands of finding 3 are those of finding 18,
and the pfdcp points of finding 1 span the whole window). The last column names the bench or run that covers it in
this project, or says that the part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Always-on clamp devices near VHI and VLO leak onto VCTRL in lock, so the pump replaces 1 to 5% of Icp every
       cycle: 43 ps of static phase error at tt and 150 to 270 ps at ss.
     - high
     - No device conducts onto VCTRL inside the window. Comparators against VLO and VHI raise HOLDUP and HOLDDN,
       which steer the pump's UP or DN current to its dump node.
     - ``pfdcp`` bench (static phase at VLO + 20 mV, VMID and VHI − 20 mV, every corner); ``loop`` bench lock rows
   * - 2
     - The band search counts at VMID, so at ss the fastest band counts short of the target for N = 24 although it
       locks at a higher VCTRL, and cold start ends in ERR[0]. N = 16 at ff in the slowest band is the mirror case.
     - high
     - The end band is counted again at V2 (or V1) before an error is set.
     - ``logic`` bench cases with targets in the outer half of both end bands; ``model`` bench cold start at N = 16,
       20 and 24 at tt, ss and ff
   * - 3
     - A binary capacitor bank puts most of the slowest band's load in ideal capacitors, which lose 20% at ff, so
       range_low fails, and re-centring it trades that for band overlap at ss.
     - high
     - BAND is decoded into 15 capacitor segments per stage for equal steps of about 7.4%, and the tt span is sized
       from the ss fastest band and the ff slowest band.
     - ``ring`` bench rows range_low, range_high and band_overlap at every corner at 0 and 105 °C
   * - 4
     - With 4 kΩ, 32 pF and 2.7 pF the filter pole sits only twice above unity gain, giving 48.9° at ss with trim
       error and the detector's sampling lag.
     - high
     - R = 3 kΩ, C1 = 48 pF, C2 = 2 pF, unity gain 4.4 MHz, and a pump current set by a voltage across a resistor of
       the filter's kind so that Icp·R holds.
     - ``model`` bench rows bandwidth_low, bandwidth_high and phase_margin at every N and corner, with the sampling
       lag and 0.3 pF on VCTRL (7.0 to 7.7 MHz, at least 59.2°); ``loop`` bench settling at every corner
   * - 5
     - The trim error is ±8 to 11%, not ±5%, from few counts, a coarse pump step and slow settling of the forced
       taps.
     - medium
     - V1 and V2 at 10% and 90% of the window, both FP edges counted, both filter nodes forced, the pump dumped
       while counting, and 24 + TRIM pump units.
     - ``model`` bench figure trim_error_pct (3.1 to 3.8% of loop gain from the trim's aim); ``logic`` bench checks
       band and code against its own counts
   * - 6
     - Divider sweeps as separate cases would take 80 to 175 minutes of CI on 8 cores.
     - high
     - One transient per input frequency with N rewritten at each terminal count, and the simulator's rate measured
       on the first divider deck.
     - ``divider`` bench, and the duration that ``.ci/run`` prints
   * - 7
     - In lock, REF and FDIV edges align, so a REF-clocked marker sampled by FDIV drops LOCK about every 100 ns.
     - high
     - The marker toggles on REF's falling edge, WIDE is a held flag, and both pass two-flop synchronisers.
     - ``logic`` bench with the REF-to-FDIV offset swept from −50 to +50 ps; ``model`` bench rows loss_of_lock and
       false_lock; ``flow`` bench, which times the marker from REF's falling edge to FDIV with the 400 ps lock window
       as clock uncertainty at the slow and fast corners (rows flow_setup and flow_hold)
   * - 8
     - A CK/CKB skew of 5% of a period leaves a (DP)² stage fighting, and a held low rises past the next stage's
       threshold.
     - medium
     - The overlap is budgeted in picoseconds by the latch bench, the splitter has cross-coupled keepers, and the
       divider is driven through the real splitter.
     - ``latch`` bench (overlap that lifts a held low by 0.1 V); ``divider`` bench through ``vco_split``
   * - 9
     - The locked ring can run outside the benched 3.6 to 6.6 GHz, where the modulus-control delay exceeds two
       input cycles.
     - medium
     - The comparator clamp keeps the ring inside the band's window, and the divider is benched at 3.4 and 7.0 GHz
       with its modulus-control loop closing within two input cycles up to 6.8 GHz.
     - ``divider`` bench figure miscounts_wide (3.4 and 7.0 GHz) and mc_delay_cycles
   * - 10
     - A refused write set an error that held the sequence and stopped the output although the loop stayed locked.
     - medium
     - ERR[3] is a sticky flag only, and only ERR[0] to ERR[2] hold the sequence.
     - ``logic`` bench case of refused writes while locked (LOCK and the output undisturbed)
   * - 11
     - The output gate could cut a REF pulse, bypass failed with the ring disabled or in the error state, and the
       flop's power-up state could pass a 20 ps pulse.
     - medium
     - The retime flop works on CK's falling edge and is cleared while the ring is off; REF has its own enable
       retimed on REF's falling edge; the two gated clocks are ORed and never enabled together.
     - ``output`` bench (OUT_EN and bypass toggled at many phases, ring enabled and disabled); ``logic`` bench
       bypass in every state, the error state included
   * - 12
     - The band is chosen once, with the target up to half a band step from its VMID frequency. Locked at 0.665 V
       3.7% above VMID, the ring slows by about 10% when the supply rises to 0.735 V at a fixed starving current,
       VCTRL reaches VHI, HOLDUP blocks the pump and lock is lost with no new search. Warming adds its own shift.
     - high
     - A drift budget: at a fixed tap a band moves by at most 5% over the supply and temperature ranges (a V-I
       converter that moves with the ladder), bands of at least 24%, and a hold lasting 4 FDIV cycles in lock drops
       LOCK and relocks from the current band.
     - ``ring_drift`` bench rows ring_drift and ring_guard (ring_drift missed at ss, 5.24%, and listed); ``logic``
       bench case of a hold while locked; ``model`` bench drift cases into either clamp
   * - 13
     - Static phase error and spur were judged with matched pump devices. Four independent source devices at
       15 mV each give about 30% UP/DN mismatch, 24 ps at one sigma with an 80 ps reset pulse.
     - high
     - Each source and mirror device split into at least 16 devices, reset on-time at most 40 ps, and a mismatch
       bench with at least 20 fixed seeds on every detector, pump, amplifier, comparator and bias device.
     - ``pfdcp_mismatch`` sweep (``make sweeps``), worst seed against the static_phase and ref_spur limits; run at tt
       (17.2 ps, −72.4 dBc) and at ss (20.7 ps, over the limit at one seed, listed)
   * - 14
     - With ideal complementary clocks on the prescaler and mismatch on divider devices only, about 1 ps sigma of
       splitter skew (3 ps at three sigma) escapes the benches while the latches miscount at 6.6 GHz.
     - medium
     - The divider and mismatch benches drive the prescaler through the real splitter from a single-ended source,
       with mismatch on splitter and drive devices too, and print the worst CK/CKB overlap.
     - ``divider`` bench row divider_overlap; ``divider_mismatch`` sweep (``make sweeps``) overlap at the worst seed,
       run at tt (1.38 ps) and ss (1.89 ps); ``latch`` bench row latch_overlap (2.51 ps at ff, listed)
   * - 15
     - With BAND_OVR on a band whose VHI frequency is 0.1% short of the target, VCTRL rests at VHI and the feedback
       edge slips about 4 ps a cycle. The detector widths stay short for tens of cycles and the count looks right,
       so LOCK rises although the loop cannot lock.
     - high
     - HOLDUP and HOLDDN reach the lock detector through synchronisers and restart its count; false lock is
       counted from cycle slips of the model's own phases.
     - ``logic`` bench hold cases and a BAND_OVR band 0.1% short; ``model`` bench false_lock over BAND_OVR bands
       0.1% short on either side and drift into either clamp (no false lock at tt, ss or ff). In the model the band
       slips about 0.9 ps a cycle, not 4 ps, so WIDE stays set and the case ends in ERR[2]
   * - 16
     - Drift budgeted at a fixed VCTRL misses that the window's taps move with the supply, so a lock made at
       0.735 V and 0 °C needs more than VHI at 0.665 V and 105 °C.
     - high
     - Drift is defined and benched at the ladder taps as the ladder gives them at each supply and temperature.
     - ``ring_drift`` bench, measured at the taps
   * - 17
     - The guard inside the window was smaller than the band search's resolution and the comparator offset.
     - high
     - Ring gain of about 1.0 f/V, bands of at least 24%, a guard of drift plus half a step plus one count plus
       three sigma of comparator offset (at least 20 mV), and comparator inputs split to 5 mV at one sigma.
     - ``ring_drift`` bench row ring_guard; ``pfdcp_mismatch`` sweep at both window ends with comparator devices drawn
   * - 18
     - The end bands had no room for drift, so at ss a cold start or an N = 24 write ends in ERR[0] once the supply
       rises, and N = 16 at ff is the mirror case.
     - high
     - At every supply and temperature the fastest band at ss reaches 6.0 GHz by V2 and the slowest band at ff
       reaches 4.0 GHz by V1; a search after an error starts from the slowest band.
     - ``ring_drift`` bench rows end_band_high (ss) and end_band_low (ff); ``logic`` bench search after an error
       and after BAND_OVR is cleared
   * - 19
     - Degeneration alone could not match the pump and keep a 0.25 V window at 0.665 V, so near the clamps the
       sources would leave saturation.
     - high
     - UP and DN matched by averaging with little degeneration, compliance at most 200 mV a side at ss, and the
       window at 0.32 to 0.68 of VDD.
     - ``pfdcp`` bench at VLO + 20 mV, VMID and VHI − 20 mV, matched, and the ``pfdcp_mismatch`` sweep

Review of the built design
--------------------------

A review of the design as built (every block on transistors, the logic, the model and the loop at three corners)
added findings 20 to 29, and a review of their repairs added 30 to 34, which replace the fixes of 20, 23, 25, 27 and
29 where they differ. Findings 20 to 23, 30 and 31 are repaired in the circuits, and findings 24 to 29 and 32 to 34 in the logic, the
model and the benches. Figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - CK also drove the retime flop and the output buffer, so CK carried about 1.85 times the load of CKB, while
       the divider, latch and divider mismatch benches loaded CK with the prescaler alone and drove the splitter
       from a 2-fin inverter.
     - high
     - The output path takes its clock (OCK) from RING1 through ``vco_tap``, a copy of the splitter's input inverter
       followed by a driver and a third inverter so that OCK rests low while the ring is off. CK and CKB carry the
       prescaler alone. The divider bench drives the splitter from a ring stage biased as the ring is, with RING2
       loaded by the next stage; the ring bench loads CK and CKB with the prescaler and OCK with the retime flop,
       the output buffer and 20 fF; the output bench clocks its path from a ring stage through the tap.
     - ``divider`` bench at tt, ss and ff, 0 and 105 °C (sign-off run of f5582a5): divide_all_n 0, divider_overlap
       at most 1.29, 1.62 and 1.14 ps at a 1 ps step, mc_loop at most 0.86 cycles; ``latch`` bench latch_overlap at
       least 4.66, 5.97 and 3.79 ps with the clock devices at 5 fins; ``divider_mismatch`` bench in the sign-off at
       tt and ss (20 seeds, 15 mV): no miscounted case, worst overlap 1.51 ps at tt and 2.09 ps at ss at a 1 ps
       step with crossings read from a cubic, listed in ``signoff/pending`` (the 1.84 ps recorded before came from a 3 ps step, which reads the
       overlap up to 0.45 ps low)
   * - 21
     - The dump amplifier's only sink (16 fins at NBIAS) was smaller than the pump current, so with DN leading DMP
       rose 70 to 210 mV/ns, and at VLO + 20 mV only the PMOS input pair worked, on a 9 µA tail.
     - medium
     - A class AB sink of 64 fins (gate held at NBIAS through 20 kΩ and driven from the first stage through 0.15 pF),
       24 input slices, both tails fed across the window.
     - ``pfdcp`` bench row dump_dn_first (DN first by 0.5 to 2 ns at VLO + 20 mV and TRIM 31, at most 20 mV):
       5.9, 10.2 and 5.0 mV at tt, ss and ff
   * - 22
     - Random jitter was 9.9, 11.9 and 8.7 ps at tt, ss and ff against 4 ps, 8 to 11 ps of it from the V-I
       converter; the quiet converter's floor filter reached NB only about 5 µs after EN.
     - high
     - The quiet converter (eight times the current, NB and PB diodes of 1024 and 512 fins, the floor copy behind
       50 kΩ and 20 pF) with its filter bypassed by a transmission gate until an RC timer from EN releases it,
       about 300 ns after EN. The bias start runs from EN with the supply up.
     - ``ring_start`` bench row start_error_pct (at most 0.5% at the first band count, 368 ns after EN, at 0
       and 105 °C): at most 0.049%, 0.073% and 0.053% at tt, ss and ff (sign-off run of f5582a5, the converter
       run from EN with the supply up and the count read from three stretches of the ring); the ring ran from EN in the
       sign-off run of fcbf690 and was within 0.5% 84 to 299 ns after EN against the 256 ns bias wait. ``model``
       bench row jitter 3.70, 4.00 and 3.86 ps at tt, ss and ff (estimate 3.04, 3.18 and 3.56 ps by source from
       ``model/jitter.py`` with the typical loop); ``ring_drift`` 4.25, 4.85 and 4.71%
   * - 23
     - The detector's reset on-time was 46.6 ps at ss against the 40 ps budget.
     - medium
     - The reset NOR takes the flops' dynamic nodes, one stage earlier, with wider series pull-ups.
     - ``pfdcp`` bench rows pfd_reset_on (at most 40 ps) and pfd_dead_zone (on-time less the slower switch's
       turn-on, positive): 23.4, 32.1 and 18.3 ps on-time and 13.6, 18.5 and 10.9 ps of margin at tt, ss and ff.
       The first shortened reset (6-fin pull-ups, 20.7 to 27.4 ps) left seed 9 of the ss mismatch sweep with a
       runt DN pulse, so the pull-ups are back at 3 fins
   * - 24
     - With BAND_OVR and TRIM_OVR set, a lock followed by a stopped divider makes LOCK pulse 73 times in 8 µs with
       no error flag.
     - high
     - Clear the detector's lock when the loop opens, take lock only when the divider is not stalled, and count a
       stall relock as a retry.
     - ``logic`` bench: with both overrides set, the ring stopped, and then FDIV and FP stopped alone, LOCK falls
       within 64 ns, does not rise again in 8 µs, and the sequence ends in ERR[2]; the lock detector's own cases
       (15 checks) fail 3 times on the detector before the repair
   * - 25
     - BAND_OVR can drive the ring far above the prescaler's measured reach, and the model's reach is a typed-in
       7.5 GHz, so band 14 at N = 16 locks at 8.0 GHz with LOCK high.
     - high
     - Measure the prescaler from 7.5 to 13.5 GHz at every corner and model its failure as measured; see 32.
     - ``benches/reach.py`` in the ``divider`` and ``model`` benches, schematic: the prescaler divides to 13.5 GHz
       at tt and ff and to 10.5 GHz at ss (it drops edges at 12.0 GHz and stops at 13.5 GHz), against fastest
       bands of 9.87, 7.44 and 13.39 GHz; the model's prescaler counts each edge above the reach by the share that
       the transistor prescaler counted. The listed miss ``logic-false-lock-above-divider`` is closed by
       finding 32's repair
   * - 26
     - Eleven model parameters are typed-in typical values at every corner, and the loop bench's comparison keeps
       the typical file for all but the pump current, tuning fit and passive scales.
     - high
     - Every parameter a row depends on from a block run at the same corner in the same bench.
     - ``model`` bench at tt, ss and ff: the prescaler's reach and share, the comparator trip offsets, the forcing
       time constants and the CK-to-FP and FP-to-FDIV delays come from its own runs; the detector's clock-to-Q,
       ring start, retime and output delays stay typical and are named in its output, and halving and doubling all
       four moved no row (cold start 2.66 to 2.72 µs at tt). The table of parameters and sources is in
       ``doc/blocks.md``.
       The ``loop`` bench's comparison takes the pump current, the tuning fit, the passive scales and the reset
       on-time measured in its own settling run (22.4, 31.1 and 17.2 ps at tt, ss and ff in the sign-off run of
       f5582a5); it names the filter's parasitic capacitance, the detector's clock-to-Q and the FP and FDIV delays as typical and reruns the comparison
       with each moved, which changed model_agreement by at most 0.15 points at ss and ff (0.02 at tt).
   * - 27
     - After the trim the loop closes with VZ still near V2, so every close starts with a code-dependent frequency
       step.
     - medium
     - See 34.
     - See 34.
   * - 28
     - The trim rule is written three times, and the loop bench's continuous-frequency rule gives another code than
       the logic's whole-edge counts.
     - medium
     - One rule on whole-edge counts, with a known-answer table passed by the logic and the Python.
     - ``tests/cases/trim_codes.csv`` (18 rows: code ends, rounding ties at B = 4, 5 and 6, both end bands),
       checked by ``tests/test_budget.py`` against ``budget.trim_code_counts`` and by the ``logic`` bench against
       ``rtl/fwdclk_trim.sv``; the ``loop`` bench trims with the same rule.
       The ``loop`` bench chose codes 4, 8 and 2 at tt, ss and ff
   * - 29
     - NDIV writes of 32 and above are taken by their low five bits, and BAND and TRIM values beyond their fields are
       truncated without an error.
     - medium
     - Refuse a write with bits above its field (ERR[3]); see 33.
     - ``logic`` bench refused-write cases (NDIV 48 and 56, BAND, TRIM and CTRL with bits above their fields);
       the register table with addresses, fields, reset values and refused writes is in ``doc/logic.md``
   * - 30
     - A separate buffer for the output path on CK would still load CK alone, and a fixed dummy on CKB cannot match
       the output lane's Miller charge.
     - medium
     - The output path's clock comes from RING1 through a copy of the splitter's input inverter (finding 20's fix).
     - In ``blocks/fwdclk.sp`` CK and CKB reach the prescaler only, so enabling the output no longer changes their
       loads; the divider overlap was not run with the output on and off, since that case no longer exists.
   * - 31
     - Mismatch times the on-time explains only 2.5 ps rms of the 9.0 ps rms measured at VLO + 20 mV at ss.
     - medium
     - The worst seed was split by cause before the fix: at ss seed 14 (VLO + 20 mV) gave −20.75 ps with every
       offset, −9.56 ps without the dump amplifier's, −15.86 ps without the pump's, −18.52 ps without the
       detector's and −23.63 ps without the bias block's, so the fix went into the dump amplifier (finding 21).
     - ``pfdcp_mismatch`` sweep at ss, 20 seeds: 17.5 ps at the worst seed (seed 13, VHI − 20 mV), −75.6 dBc worst spur, and no runt pulse at any seed;
       tt seeds 11 to 20 give 12.9 ps
   * - 32
     - With BAND_OVR set the search is skipped, so no band has been chosen for the current N and an override far
       above the divider's reach still locks.
     - high
     - Run the counting search at every start and N write, keep its band, and refuse an override more than one band
       above it with its own error bit.
     - ``logic`` bench: a cold start with the override one band above the searched band locks, two bands above ends
       in ERR[4] with LOCK low and the output off, an N write from 24 to 16 under the override ends in ERR[4], and
       bands 14 and 15 at N = 16 and 24 end in ERR[4]. ``model`` bench false_lock over BAND_OVR on all 16 bands
       at N = 16 and 24: 0 at tt, ss and ff
   * - 33
     - A refused CTRL write with ERR[3] already set both sets and clears ERR[3] in the same cycle.
     - low
     - A refused write changes no bit and ignores its own clear bit; setting ERR[3] wins.
     - ``logic`` bench: CTRL 0x85 written at N = 16 with ERR[3] already set is refused, changes no bit and leaves
       ERR[3] set
   * - 34
     - An end band accepted on its V2 count closes from VMID, up to 8% off at ss, and its pull-in kicks reach VHI.
     - low
     - Force the tap whose count came nearest the target for the full settling time before the close.
     - The logic forces VMID, or V1 or V2 for an end band whose count came strictly nearer, for 40 reference cycles
       (160 ns) before every close, against forcing time constants of 3.3, 5.3 and 2.1 ns for VZ measured at tt, ss
       and ff; the ``logic`` bench checks the preset before every close and the tap on bands 0 and 15. ``model``
       bench cold start 2.66, 2.96 and 2.32 µs and relock 1.79, 1.84 and 1.85 µs at tt, ss and ff

Review after the repairs
------------------------

A review of the repaired design added findings 35 to 43, and a review of their fixes added 44 to 48, which stand
where they differ. Rows whose fix is not built yet say so.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - CLK_OUT runs 55 to 60% high on the real ring at every corner, and its low half-period at ss and 6 GHz is
       67.2 ps; the output bench judged a clock driven by a bench buffer.
     - high
     - Duty centred in the tap alone (finding 48), the output bench clocked by the whole vco block solved to
       4.0 and 6.0 GHz, a duty row of 50 ± 3%, the model's output at the measured duty.
     - ``output`` rows output_pulse, output_steady_pulse and output_duty at tt, ss and ff, each at the corner's own
       temperature; ``model`` row relock_pulse with the measured duty. The other temperature was run by hand at ss
       and ff only.
   * - 36
     - At ff with passives +20% the output bench's shortest pulse is 69.05 ps.
     - medium
     - The output bench solves its ring at the corner's passives, and the crossing is rerun.
     - Not built yet.
   * - 37
     - A +35 mV supply step in 100 ns moves the detector by about 285 ps, past the WIDE window, so LOCK and the
       output drop for a relock.
     - high
     - Replaced by finding 45.
     - Not built yet.
   * - 38
     - RST_N in lock clears the retime flop in mid-pulse and cuts a runt as short as 0.7 ps.
     - medium
     - Replaced by finding 47.
     - Not built yet.
   * - 39
     - Random jitter is 3.997 ps at ss against 4 ps.
     - medium
     - At most 3.4 ps at every corner (finding 44).
     - Not built yet.
   * - 40
     - CI spends 442 core-minutes, and the pump, filter comparators and bias repeat identical unit devices.
     - medium
     - Repeated parallel devices drawn as one kit device with m=, never on a subcircuit of the project's own; the
       mismatch benches give such a device sigma_vt/√m and print the per-unit sigma with the count of devices for
       each m; the counting decks cut where safe.
     - Not built yet. The symbols take m=, and the mismatch benches give a device of m units sigma_vt/√m and print
       the per-unit sigma with the count of devices for each m (``tests/test_pfdcp_mismatch.py``). The pump, bias and
       filter comparators drawn with m= ran the ``pfdcp`` and ``loop`` benches 2.2 and 1.8 times faster at tt with
       every row met, but lost two operating points of the ``model`` bench, so they keep their unit devices
       (``doc/failures.md``, Pump, bias and filter comparators drawn with m= lose operating points). The counting
       decks are not cut yet.
   * - 41
     - With passives at 0.8 at ss the band overlap is 3.89% at 105 °C and 5.13% at 0 °C.
     - medium
     - Replaced by finding 46.
     - Not built yet; listed as ring-crossing-overlap in ``signoff/pending``.
   * - 42
     - A restart with EN low for one reference cycle leaves the bypass timer short and the ring 0.58% slow at the
       first count at tt.
     - low
     - The timer re-arms within one reference cycle at ss; a ring_start case re-enabled after one cycle.
     - Not built yet.
   * - 43
     - With UP on at VHI − 20 mV, ss and TRIM 31, DMP sits 16.2 mV below VCTRL.
     - low
     - Headroom for the dump amplifier's PMOS tail; an UP-first row beside dump_dn_first.
     - Not built yet.
   * - 44
     - Bandwidth alone cannot bring the jitter to 3.4 ps without passing 12 MHz at tt.
     - high
     - Pump gain about 1.3 times and about twice the converter current.
     - Not built yet.
   * - 45
     - Less supply gain in the ring breaks ring_drift.
     - high
     - Keep the supply gain; a WIDE event with the right count and no slip neither gates the output nor drops
       LOCK.
     - Not built yet.
   * - 46
     - Equal 6% band steps cannot cover the range with 16 bands.
     - high
     - A graded step, about 8 to 9% below band 8 and 6.5 to 7.5% above it.
     - Not built yet.
   * - 47
     - A clock-timed EN fails the reset test.
     - high
     - The retime flop takes OUT_EN low on the next falling edge of the output clock; EN still clears at once.
     - Not built yet.
   * - 48
     - Centring the duty in the splitter moves the overlap rows.
     - medium
     - Centre the duty in the tap alone, with a dummy gate on RING1.
     - ``output`` row output_duty; ``ring`` band rows; the divider decks hold neither RING1 nor the tap
   * - 49
     - Runt detector outputs near alignment give the pump 1.4 to 1.55 times its DC current per ps of lag.
     - high
     - Outputs reach the rail before reset; budget and model take the charge slope.
     - ``model`` row loop_gain_aim; ``loop`` row model_agreement_small
