# Logic

The logic is synthesisable SystemVerilog in `rtl/`, one module a file, under the top `fwdclk_logic`. It chooses the band by counting the prescaler output, trims the pump from a measured oscillator gain, closes the loop, reports lock and gates the output. The registers and the sequencer run on REF_CLK, the lock detector and the N register of the swallow counters on FDIV, and the frequency counter on both edges of FP. RST_N clears every flop asynchronously, and its release reaches the REF_CLK domain through a two-flop reset synchroniser, so the register port accepts writes from the third REF_CLK cycle after release.

| Module | Clock | Function |
|---|---|---|
| `fwdclk_logic` | | top |
| `fwdclk_regs` | REF_CLK | registers, ERR[3], write events for the sequencer |
| `fwdclk_seq` | REF_CLK | start-up, band search, trim, loop closing, relock, ERR[0] to ERR[2] |
| `fwdclk_fcount` | REF_CLK, FP both edges | frequency counter |
| `fwdclk_lockdet` | FDIV, falling edge of REF_CLK | reference marker, lock and loss of lock, WCLR |
| `fwdclk_nreg` | REF_CLK, FDIV | handover of N to the swallow counters |
| `fwdclk_gate` | REF_CLK | output gate and bypass, break before make |
| `fwdclk_stall` | REF_CLK | FDIV activity |
| `fwdclk_sync`, `fwdclk_reset_sync` | any | two-flop synchroniser, reset release |

## Sequencer

STATUS_STATE gives the sequencer state. The sequencer starts from state 0 and, with ENABLE set (its reset value), goes straight on to the cold start.

| STATUS_STATE | State | EN | FORCE and DUMP | SEL | Leaves |
|---|---|---|---|---|---|
| 0 | off | 0 | 1 | VMID | when ENABLE is set |
| 1 | bias | 1 | 1 | VMID | after 64 cycles |
| 2 | force | 1 | 1 | VMID | after 25 cycles, once the swallow counters hold N (at most 64 cycles) |
| 3 | search | 1 | 1 | VMID, V2 or V1 for the end check | with a band, or into the error state |
| 4 | trim | 1 | 1 | V1, then V2 | with a pump code |
| 5 | close | 1 | 0 | VMID | when LOCK rises, or after 1000 cycles |
| 6 | locked | 1 | 0 | VMID | when LOCK falls or FDIV stops |
| 7 | error | 1 | 1 | VMID | on any accepted register write |

Cycles are REF_CLK cycles. Clearing ENABLE leads to state 0 from any state and clears ERR[0] to ERR[2]. EN falls one cycle after the output gate, so that the retime flop closes the gate on a whole clock pulse before the stopped ring clears it. The following events start a relock at state 2 from any state but 0, 1 and 7: an accepted NDIV write, a change of BAND_OVR or TRIM_OVR, and a BAND or TRIM write that changes the value in use while its override is set. In state 7 any accepted write starts a relock, and a refused write does not. In state 6 a fall of LOCK starts a relock. In state 5 the first timeout starts one relock, and the second sets ERR[2].

The search counts both edges of FP over 16 reference periods, so a band at frequency f counts c = 32Bf/(N·fref) against a target of 32B. It starts from band 0 after reset, after an error and when BAND_OVR is cleared, because a band beyond the divider's reach counts as too slow. Otherwise it starts from the current band. The first count sets the direction, and the search stops at the first band that reaches or passes the target, keeping the closer of the last two bands (the later one on a tie). A search that runs out of bands counts the end band once more at V2 (band 15) or V1 (band 0) and accepts it if that count reaches the target. Otherwise ERR[0] (reference above every band) or ERR[1] (below every band) is set. A band change settles for 2 cycles and a tap change for 16 cycles before a count.

The trim counts c1 at V1 and c2 at V2 over 64 reference periods each and takes the code TRIM from 0 to 31 for which (24 + TRIM)(c2 − c1) lies nearest TRIM_GAIN·B. A difference of zero or less gives code 31. One code is tried each cycle, so the choice takes at most 32 cycles. BAND_OVR skips the search and uses BAND, and TRIM_OVR skips the trim and uses TRIM.

In the logic bench around the real-number model with its typical parameters, a cold start locked in 2.15 to 2.56 µs and a relock after an N write in 1.2 to 1.7 µs, each timed from the start of its bench step.

## Frequency counter

The REF_CLK side opens a window for a whole number of reference periods. Two synchronisers carry it to the FP domain, one on each edge of FP, and each counts its own edges while its copy of the window is open, so both counts have their own quantisation. The closed window comes back to REF_CLK through a third synchroniser, and only then are the counts added and read. A count reads zero if the window never reached the FP side or if its close has not come back within 16 cycles, which is what a stopped ring gives. The edge counters saturate at 2047.

## Lock detector

The reference marker is a two-bit Gray count on the falling edge of REF_CLK, 2 ns from the aligned rising edges. The marker, WIDE, HOLDUP, HOLDDN and the sequencer's loop-closed state reach the FDIV domain through two-flop synchronisers. An FDIV cycle is clean when exactly one reference edge fell in it, WIDE is clear and neither hold is set. LOCK rises after 32 consecutive clean cycles, and a hold, WIDE or a wrong count restarts the count. Once set, LOCK falls when WIDE is seen, when no reference edge has fallen for 4 FDIV cycles, or when a hold has lasted 4 FDIV cycles. LOCK thus falls without the reference, within 17 ns of its last edge in the model. WCLR follows the synchronised WIDE, so WIDE is cleared three FDIV cycles after it is set.

The LOCK output is the detector's flag while the loop is closed (states 5 and 6). OUT_EN is LOCK in state 6 with bypass off.

A ring that stops in lock gives the detector no clock, so it is caught on REF_CLK instead. The FDIV domain keeps a two-bit Gray count of its own edges, and when REF_CLK sees it unchanged for 4 cycles in state 6 the sequencer relocks, which drops LOCK (35 ns after the ring stopped, in the model).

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
| LOCK_TIMEOUT | 1000 | time in state 5 before a retry or ERR[2] |
| LOCK_CYCLES | 32 | clean FDIV cycles for LOCK |
| STALE_CYCLES | 4 | FDIV cycles without a reference edge that drop LOCK |
| HOLD_CYCLES | 4 | FDIV cycles of hold that drop LOCK |
| GAP_CYCLES | 4 | both output gates off between the two |
| STALL_CYCLES | 4 | cycles without an FDIV edge that end state 6 |

## Verification

`tools/synth.sh` synthesises the logic in Yosys into `build/rtl/` and fails on any latch. `benches/logic.py` runs every bench in Icarus and prints the figures of the logic rows.

| Bench | Checks |
|---|---|
| `tb/reset_tb.sv` | every output known from reset on, with the clocks stopped at power-up, running, and stopped again, and the reset taken with the clocks running |
| `tb/fcount_tb.sv` | counts at 0.45 to 1.92 GHz over 16 and 64 periods, a duty cycle away from half, an FP that stops before or inside the window |
| `tb/lockdet_tb.sv` | lock time, loss on WIDE, on a hold of 6 cycles and with the reference stopped, a 3-cycle hold kept in lock, a short hold restarting the count, no lock 10% off frequency |
| `tb/logic_tb.sv` around the real-number model, and with `IDEAL_RING` around `tb/ideal_ring.sv` | cold start at N = 16, 20 and 24, relock both ways, the closer band in both orders, N = 23, refused writes in lock, a hold in lock, REF-to-FDIV offsets from −50 to +50 ps, the reference stopping, the ring stopping, a reference above and below every band, targets in the outer half of both end bands, BAND_OVR and TRIM_OVR, a BAND_OVR band 0.1% short of the target, short holds before lock, the lock timeout, bypass in every state, an N write in every state, 60 random writes; band and trim against the bench's own counts, and the model's own checks |
