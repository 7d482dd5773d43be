# Logic

The logic is synthesisable SystemVerilog in `rtl/`, one module a file, under the top `fwdclk_logic`. It chooses the band by counting the prescaler output, trims the pump from a measured oscillator gain, closes the loop, reports lock and gates the output. The registers and the sequencer run on REF_CLK, the lock detector and the N register of the swallow counters on FDIV, and the frequency counter on both edges of FP. RST_N clears every flop asynchronously, and its release reaches the REF_CLK domain through a two-flop reset synchroniser, so the register port accepts writes from the third REF_CLK cycle after release.

| Module | Clock | Function |
|---|---|---|
| `fwdclk_logic` | | top |
| `fwdclk_regs` | REF_CLK | registers, refused writes, ERR[3], write events for the sequencer |
| `fwdclk_seq` | REF_CLK | start-up, band search, trim, preset, loop closing, relock, ERR[0] to ERR[2] and ERR[4] |
| `fwdclk_trim` | REF_CLK | pump code from the two trim counts |
| `fwdclk_fcount` | REF_CLK, FP both edges | frequency counter |
| `fwdclk_lockdet` | FDIV, falling edge of REF_CLK | reference marker, lock and loss of lock, WCLR |
| `fwdclk_nreg` | REF_CLK, FDIV | handover of N to the swallow counters |
| `fwdclk_gate` | REF_CLK | output gate and bypass, break before make |
| `fwdclk_stall` | REF_CLK | FDIV activity |
| `fwdclk_sync`, `fwdclk_reset_sync` | any | two-flop synchroniser, reset release |

## Registers

The register port takes one write a cycle (REG_WE, REG_ADDR, REG_WDATA). A write is refused when it sets a bit outside its field, when it asks for a value the register does not take, or when it would place the ring more than one band above the band that the last search chose for the current N. A refused write changes no bit of any register, starts nothing, and ignores its own CTRL[7]. It sets ERR[3], and a refusal wins over a clear in the same cycle.

| Address | Register | Bits | Field | Reset | Refused |
|---|---|---|---|---|---|
| 0 | CTRL | 0 | ENABLE | 1 | any of bits 6 to 4 set, or BAND_OVR set while BAND is more than one band above the searched band |
| | | 1 | BYPASS | 0 | |
| | | 2 | BAND_OVR | 0 | |
| | | 3 | TRIM_OVR | 0 | |
| | | 7 | 1 clears ERR[3] | | |
| 1 | NDIV | 4:0 | N | 24 | any of bits 7 to 5 set, or N outside 16 to 24 (48 and 56 are refused, not taken as 16 and 24) |
| 2 | BAND | 3:0 | band under BAND_OVR | 8 | any of bits 7 to 4 set, or, with BAND_OVR set, a band more than one above the searched band |
| 3 | TRIM | 4:0 | pump code under TRIM_OVR | 16 | any of bits 7 to 5 set |

The band test at the register applies only while the search holds a band for the current N. Between an N write, a start or an error and the end of the next search the write is taken, and the sequencer makes the same test when the search ends.

| Status | Bits | Meaning |
|---|---|---|
| STATUS_STATE | 2:0 | sequencer state |
| STATUS_BAND | 3:0 | band in use |
| STATUS_TRIM | 4:0 | pump code in use |
| STATUS_ERR | 0 | reference above every band |
| | 1 | reference below every band |
| | 2 | no lock after one retry, from a timeout or a stalled divider |
| | 3 | refused write, kept until a CTRL write with bit 7 set is taken |
| | 4 | BAND_OVR more than one band above the band the search chose for this N |

ERR[0] to ERR[2] and ERR[4] hold the sequencer in state 7 with LOCK low and the output off. ERR[3] holds nothing.

## Sequencer

STATUS_STATE gives the sequencer state. The sequencer starts from state 0 and, with ENABLE set (its reset value), goes straight on to the cold start.

| STATUS_STATE | State | EN | FORCE and DUMP | SEL | Leaves |
|---|---|---|---|---|---|
| 0 | off | 0 | 1 | VMID | when ENABLE is set |
| 1 | bias | 1 | 1 | VMID | after 64 cycles |
| 2 | force | 1 | 1 | VMID | after 25 cycles, once the swallow counters hold N (at most 64 cycles) |
| 3 | search | 1 | 1 | VMID, V2 or V1 for the end check | with a band, or into the error state |
| 4 | trim and preset | 1 | 1 | V1, then V2, then the closing tap | after 40 cycles on the closing tap |
| 5 | close | 1 | 0 | closing tap | when LOCK rises with FDIV running, or after 1000 cycles |
| 6 | locked | 1 | 0 | closing tap | when LOCK falls or FDIV stops |
| 7 | error | 1 | 1 | VMID | on any accepted register write |

Cycles are REF_CLK cycles. Clearing ENABLE leads to state 0 from any state and clears ERR[0] to ERR[2] and ERR[4]. EN falls one cycle after the output gate, so that the retime flop closes the gate on a whole clock pulse before the stopped ring clears it. The following events start a relock at state 2 from any state but 0, 1 and 7: an accepted NDIV write, a change of BAND_OVR or TRIM_OVR, and a BAND or TRIM write that changes the value in use while its override is set. In state 7 any accepted write starts a relock, and a refused write does not. In state 6 a fall of LOCK starts a relock.

A failed lock is retried once. The first timeout in state 5 and the first stall of FDIV in state 6 each start one relock, and the next one sets ERR[2]. The retry is forgotten once LOCK has held in state 6 for 1000 cycles, or on an accepted write that starts a relock.

### Band search

The search counts both edges of FP over 16 reference periods, so a band at frequency f counts c = 32Bf/(N·fref) against a target of 32B. It starts from band 0 after reset, after an error and when BAND_OVR is cleared, because a band beyond the divider's reach counts as too slow. Otherwise it starts from the current band. The first count sets the direction, and the search stops at the first band that reaches or passes the target, keeping the closer of the last two bands (the later one on a tie). A search that runs out of bands counts the end band once more at V2 (band 15) or V1 (band 0) and accepts it if that count reaches the target. Otherwise ERR[0] or ERR[1] is set. A band change settles for 2 cycles and a tap change for 16 cycles before a count.

The search runs at every start, after every accepted NDIV write and after every error, with or without BAND_OVR. It keeps the band it chose, with its N and its closing tap, in a record that only the search writes. With BAND_OVR set, the band from BAND is used when it lies at most one band above the searched band. A band further up could run the ring beyond the divider's reach, where a prescaler that drops every other edge counts like a ring at half the frequency, so it is refused with ERR[4]. The ring then stays forced at VMID on the searched band. A relock under BAND_OVR for any other reason (an override or BAND write, a hold or stall in lock, a lock timeout) skips the search while the record holds a band for the current N.

### Trim

The trim counts c1 at V1 and c2 at V2 over 64 reference periods each and takes the lowest code TRIM from 0 to 31 for which (24 + TRIM + 1/2)(c2 − c1) reaches TRIM_GAIN·B. This is the code whose (24 + TRIM)(c2 − c1) lies nearest TRIM_GAIN·B, with a tie going to the lower code, and a difference of zero or less gives code 31. One code is tried each cycle, so the choice takes at most 32 cycles. `trim_code_counts` in `model/budget.py` is the same rule on the same counts, and `trim_code_frequencies` turns ring frequencies at V1 and V2 into the whole-edge counts the logic sees and applies it. TRIM_OVR skips the trim and uses TRIM.

### Closing tap

Before every close, FORCE holds VCTRL and VZ on one tap for 40 cycles (160 ns), the preset. VZ follows the force with a time constant of about 20 ns, so 160 ns is eight time constants, and a step from V2 to VMID (about 100 mV) is left at about 30 µV. With R and C1 both 20% high the time constant is about 29 ns and the step is left at about 0.4 mV, under a tenth of a count. The closing tap is the tap whose count came nearest the target for the band in use: VMID for a band accepted at VMID, and V2 (or V1) for an end band accepted on its end check when that count is strictly nearer than the band's VMID count. A band taken from BAND_OVR other than the searched band closes from VMID, since none of its taps was counted against the target.

In the logic bench around the real-number model with its typical parameters, a cold start locked in 2.21 to 2.64 µs and a relock after an N write in 1.39 to 1.91 µs, each timed from the start of its bench step.

## Frequency counter

The REF_CLK side opens a window for a whole number of reference periods. Two synchronisers carry it to the FP domain, one on each edge of FP, and each counts its own edges while its copy of the window is open, so both counts have their own quantisation. The closed window comes back to REF_CLK through a third synchroniser, and only then are the counts added and read. A count reads zero if the window never reached the FP side or if its close has not come back within 16 cycles, which is what a stopped ring gives. The edge counters saturate at 2047. Each edge counter is split in two, because FP runs at up to 2 GHz and an 11-bit increment does not fit one FP cycle at the slow corner: the low four bits count every edge, the upper seven take a registered carry one edge later, and the all-ones flags that stop the count are registered too. A carry still pending when the window closes lands on the next FP edge, many cycles before the counts are read.

## Lock detector

The reference marker is a two-bit Gray count on the falling edge of REF_CLK, 2 ns from the aligned rising edges. The marker, WIDE, HOLDUP and HOLDDN reach the FDIV domain through two-flop synchronisers. An FDIV cycle is clean when exactly one reference edge fell in it, WIDE is clear and neither hold is set. LOCK rises after 32 consecutive clean cycles, and a hold, WIDE or a wrong count restarts the count. Once set, LOCK falls when WIDE is seen, when no reference edge has fallen for 4 FDIV cycles, or when a hold has lasted 4 FDIV cycles. LOCK thus falls without the reference, within 17 ns of its last edge in the model. WCLR follows the synchronised WIDE, so WIDE is cleared three FDIV cycles after it is set.

The loop opening (leaving states 5 and 6) clears the lock count and the detector's flag at once, without an FDIV edge, and the clear is released two FDIV edges after the loop closes again. A divider that has stopped therefore leaves the flag low, and the sequencer takes lock in state 5 only while FDIV is running.

The LOCK output is the detector's flag while the loop is closed (states 5 and 6). OUT_EN is LOCK in state 6 with bypass off.

A ring that stops in lock gives the detector no clock, so it is caught on REF_CLK instead. The FDIV domain keeps a two-bit Gray count of its own edges, and when REF_CLK sees it unchanged for 4 cycles in state 6 the sequencer relocks, which drops LOCK (35 ns after the ring stopped, in the model). A ring that stays stopped then ends in ERR[2] (or in ERR[0] when the relock searches, since a stopped ring counts zero).

## Output gate and bypass

OUT_EN and BYPASS are never set together. Either one opens only after both have been low for 4 cycles, and BYPASS works in every state. OUT_EN falls at once when LOCK falls, without REF_CLK.

## Divide ratio

NB and NA come from a register clocked by the rising edge of FDIV, whose code the swallow counters load on the FP edge that ends the FDIV pulse. A toggle handshake carries N from the NDIV register: the REF_CLK side holds the code and toggles a request, the FDIV side takes the code when the synchronised request differs from its acknowledge, and the acknowledge returns through a synchroniser before the next code is sent. NB and NA reset to 6 and 0 (N = 24).

## Parameters

| Parameter | Value | Meaning |
|---|---|---|
| BIAS_CYCLES | 64 | bias and ring start |
| FORCE_CYCLES | 25 | VCTRL and VZ forced to VMID |
| N_WAIT | 64 | longest wait for the N handover |
| BAND_SETTLE | 2 | settling after a band change |
| TAP_SETTLE | 16 | settling after a tap change |
| SEARCH_PERIODS | 16 | search window, in reference periods (at most 127) |
| TRIM_PERIODS | 64 | trim window, in reference periods (at most 127) |
| TRIM_GAIN | 684 | K of the trim rule |
| PRESET_CYCLES | 40 | closing tap forced before the close |
| LOCK_TIMEOUT | 1000 | time in state 5 before a retry or ERR[2], and lock time that forgets a retry |
| LOCK_CYCLES | 32 | clean FDIV cycles for LOCK |
| STALE_CYCLES | 4 | FDIV cycles without a reference edge that drop LOCK |
| HOLD_CYCLES | 4 | FDIV cycles of hold that drop LOCK |
| GAP_CYCLES | 4 | both output gates off between the two |
| STALL_CYCLES | 4 | cycles without an FDIV edge that end state 6 |

## Verification

`tools/synth.sh` (`make rtl`) reads the logic into Yosys with `read_slang`, synthesises it into `build/rtl/` and fails on any latch. It gives 1911 cells and no latch. `benches/logic.py` runs every bench in Icarus, one at a time, and prints the figures of the logic rows. Through `signoff sim signoff/fwdclk.toml logic` it took 61 s of wall time and 61 s of CPU (about 1.0 core-minute) here, against 67 s of CPU before the repairs of the lock flag, the override, the closing tap and the register fields, with their cases.

| Bench | Checks |
|---|---|
| `tb/reset_tb.sv` | every output known from reset on, with the clocks stopped at power-up, running, and stopped again, and the reset taken with the clocks running |
| `tb/fcount_tb.sv` | counts at 0.45 to 4.17 GHz over 16 and 64 periods (through every carry of the split counters), both counts saturated at 12.5 GHz, a duty cycle away from half, an FP that stops before or inside the window |
| `tb/lockdet_tb.sv` | lock time, loss on WIDE, on a hold of 6 cycles and with the reference stopped, a 3-cycle hold kept in lock, a short hold restarting the count, LOCK cleared by disarming with FDIV stopped and kept low when rearmed until FDIV runs, no lock 10% off frequency |
| `tb/trim_tb.sv` | `fwdclk_trim` against every row of `tests/cases/trim_codes.csv`, the table that `tests/test_budget.py` holds `trim_code_counts` to |
| `tb/logic_tb.sv` | the cases below, around the real-number model and, with `IDEAL_RING`, around `tb/ideal_ring.sv` |

The trim table's rows are exact codes, nearest codes, both ends of the code range and the clipping beyond them, a zero and a negative slope, a rounding tie at B = 4, 5 and 6 (including N = 23) with the counts one either side, an end band at each end, and saturated counters. Moving the tie to the upper code fails the four tie rows.

| Case in `tb/logic_tb.sv` | Shows |
|---|---|
| cold start at N = 24, 16 and 20 | lock within 6 µs, the band the bench's own counts expect, the trim code nearest the rule, a search from band 0 upward |
| N writes 20 to 16 and 16 to 24, closer band, N = 23 | relock within 3 µs with a search from the current band in the right direction, the closer of two bands in both orders, the swallow counter |
| refused writes | NDIV 25, 15, 0, 31, 48 and 56, BAND and TRIM with bits above their fields, CTRL with bit 4 or 6 set: LOCK, the output and N undisturbed, no register bit changed, ERR[3] set, then cleared by CTRL[7] |
| hold while locked, phase offset, reference stops | LOCK dropped by a hold and a relock from the current band, LOCK held with REF-to-FDIV offsets of −50 to +50 ps, LOCK low within 64 ns of the reference stopping |
| ring stops | LOCK and the output low within 64 ns of the ring stopping |
| ring stops, and FDIV and FP stop, under both overrides | with BAND_OVR and TRIM_OVR set and the ring (or FDIV and FP alone) stopped in lock, LOCK low within 64 ns, no LOCK rise over the next 8 µs, and ERR[2] |
| CTRL 0x85 refused | at N = 16 with BAND written two bands above the searched band and ERR[3] set by NDIV 48, CTRL 0x85 is refused: BAND_OVR stays clear, ERR[3] stays set, the loop stays locked; CTRL 0x81 then clears ERR[3] |
| BAND_OVR at a cold start, one band above | the search runs from band 0 under the override and the loop locks on the band above it |
| BAND_OVR across an N write | N = 24 to 16 under an override that was one band above at N = 24: the search runs from the current band, ERR[4] is set and LOCK and the output stay low for 1 µs; a BAND write one band above the new band then locks after a search from band 0 |
| BAND_OVR written two bands above in lock | the BAND write is refused with ERR[3] and the loop stays locked on its band |
| BAND_OVR at a cold start, two bands above | the search runs from band 0 and the override is refused with ERR[4], LOCK and the output low |
| reference above and below every band | ERR[0] after the end check at V2 of band 15, ERR[1] at band 0, then a search from band 0 after the error |
| targets in the outer half of both end bands | lock on the end band, closed from V1 (band 0) or V2 (band 15) when that count came nearer the target than VMID's |
| BAND_OVR, TRIM_OVR | the register's band with no search while the search's record holds this N, a search from band 0 once BAND_OVR is cleared, the register's code |
| BAND_OVR band 0.1% short of the target, short holds before lock, lock timeout | no LOCK while slipping against the clamp or with a hold every 22 cycles, and ERR[2] after one retry |
| bypass, N writes in every state | bypass in all eight states, break before make, an N write in each state ending in lock |
| random writes | 60 writes at random times with BAND kept to bands 6 to 12, then 60 with BAND over every band, each followed by a plain lock |
| BAND_OVR band 15 and 14 at N = 16 and 24 from the disabled state (model only) | no LOCK in 10 µs, no cycle slip while LOCK is high, no CLK_OUT half-period under 70 ps, and ERR[4] with the ring on the searched band (bands 7 and 11 at N = 16 and 24 in the model at its typical parameters) |
| every case | both gates never on together, a gap between them, the output never on without LOCK, an error flag only in the error state, 160 ns of force on one tap and band before every close, and the model's own checks |

Around the model with its typical parameters the bench made 600 checks with no failure and no listed miss, with 2 unreachable references flagged and no unknown output after reset. With `tests/faults/lock_hold_ignored.patch` applied to a copy, it gave 7 failures (1 in the lock detector bench, 4 around the ideal ring, 2 around the model) in 68 s of CPU.

## Implementation

`flow/run.sh` takes the logic through the stock OpenROAD flow for asap7 (`flow/config.mk`): synthesis with `read_slang` mapped at the slow corner for a 500 ps clock, floorplan at 40% utilisation, placement, clock tree, repair with 20 ps of setup and hold margin at the slow and fast corners together, and routing. It then times the routed block with its extracted parasitics at the slow corner and at the fast corner, one corner loaded at a time (`flow/sta.tcl`). The flow bench (`benches/flow.py`, `make flow`) prints the worst setup and hold slack of the two corners, the routing violations and the derate, which it reads back from the timer as the change in arrival of the worst register-to-register path when the derate is set to 1. It fails when any register has no clock or a constraint matches nothing.

The constraints (`flow/fwdclk_logic.sdc`, in ps and fF) take REF and FDIV at 4 ns with their rising edges aligned, as they are in lock, FDIV high for 500 ps (one FP cycle), and FP at 2 GHz, with a derate of 5% early and late on every cell and net.

| Path | Constraint |
|---|---|
| reference marker, REF falling to FDIV rising | timed as a half-cycle path with 400 ps of clock uncertainty, the width of the lock window |
| NB and NA to the swallow counters | from FDIV rising to FDIV falling, since the counters load on the FP edge that ends the FDIV pulse |
| REF rising to FDIV, FDIV to REF, REF to FP and FP to REF | two-flop synchronisers: a bound of 1 ns (REF and FDIV) or 500 ps (FP) on the data path, no hold check |
| FP counts to the REF adder | a bound of 4 ns, since they are read a reference period or more after the window's close has come back through its synchroniser |
| RST_N to the FDIV and FP registers | a bound of 1 ns from the pin, no hold check; the ring is held off while RST_N is low |
| WIDE, HOLDUP and HOLDDN | a bound of 1 ns into their synchronisers, no hold check |
| register port and RST_N | 800 ps input delay on REF |
| other outputs | 400 ps output delay on REF, and on FDIV as well for LOCK, OUT_EN and WCLR |

With `tests/faults/sdc_derate_lost.patch` (the derate left out of the constraints) the flow bench reads a derate of 0%.

![Routed logic](plots/flow_routed.png)

The plot shows the routing layers M2 to M7 of the routed block and is written by `tools/flow_plot.py` (`make flow-plot`) from the flow's final GDS.
