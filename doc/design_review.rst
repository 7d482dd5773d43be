Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by hand and by
arithmetic. Each finding below was fixed in the plan. The last column names the bench or run that covers it in this
project, or says that the part is not built yet.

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
     - ``pfdcp`` bench (static phase at VMID and VMID ± 80 mV, every corner); ``loop`` bench lock rows
   * - 2
     - The band search counts at VMID, so at ss the fastest band counts short of the target for N = 24 although it
       locks at a higher VCTRL, and cold start ends in ERR[0]. N = 16 at ff in the slowest band is the mirror case.
     - high
     - The end band is counted again at V2 (or V1) before an error is set.
     - not built yet (logic bench cases in the outer half of both end bands, model cold start at ss and ff)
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
     - ``loop`` bench (the transistor loop settles at tt); bandwidth and phase-margin rows of the model are not
       built yet
   * - 5
     - The trim error is ±8 to 11%, not ±5%, from few counts, a coarse pump step and slow settling of the forced
       taps.
     - medium
     - V1 and V2 at 10% and 90% of the window, both FP edges counted, both filter nodes forced, the pump dumped
       while counting, and 24 + TRIM pump units.
     - not built yet (model bench trim error, logic bench trim code)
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
     - not built yet (logic bench with the REF-to-FDIV offset swept)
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
     - not built yet (logic bench: refused writes while locked)
   * - 11
     - The output gate could cut a REF pulse, bypass failed with the ring disabled or in the error state, and the
       flop's power-up state could pass a 20 ps pulse.
     - medium
     - The retime flop works on CK's falling edge and is cleared while the ring is off; REF has its own enable
       retimed on REF's falling edge; the two gated clocks are ORed and never enabled together.
     - ``output`` bench (OUT_EN and bypass toggled at many phases, ring enabled and disabled)
