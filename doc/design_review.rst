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
       false_lock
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
