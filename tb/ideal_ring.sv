`timescale 1ps / 1fs

// Ideal stand-in for the analog loop, for benches of the logic that run without the real-number model.
module ideal_ring (
  input  logic       ref_clk,
  input  logic       en,
  input  logic [3:0] band,
  input  logic [2:0] nb,
  input  logic [1:0] na,
  input  logic       force_vctrl,
  input  logic [1:0] sel,
  input  logic       wclr,
  output logic       fp,
  output logic       fdiv,
  output logic       wide,
  output logic       holdup,
  output logic       holddn
);
  // band 0 at VMID, band step, frequency change per unit of VCTRL/VDD
  real slowest_ghz = 2.15;
  real step = 1.074;
  real gain = 0.62;
  real ref_ps = 4000.0;

  real level;
  logic aligned = 1'b0;
  real slip_ps = 0.0, phase_ps = 0.0;
  real slip_limit = 0.01;
  real next_ps, applied_ps;
  logic started = 1'b0;
  logic clamp_high = 1'b0;
  int settle_ps = 100000;
  int epoch = 0;

  function automatic real middle_ghz(input int code);
    return slowest_ghz * step ** code;
  endfunction

  function automatic real tap(input logic [1:0] code);
    return code == 2'd1 ? 0.356 : code == 2'd2 ? 0.644 : 0.5;
  endfunction

  function automatic real ring_ghz();
    return middle_ghz(band) * (1.0 + gain * (level - 0.5));
  endfunction

  initial begin
    fp = 1'b0;
    fdiv = 1'b0;
    wide = 1'b0;
    holddn = 1'b0;
    level = 0.5;
  end

  // control voltage
  // A target within slip_limit beyond a clamp slips slowly against it with the hold flag up, and one further
  // out leaves the ring running free.
  always @(force_vctrl or sel or band or nb or na or slowest_ghz) begin
    real needed;
    epoch++;
    aligned = 1'b0;
    started = 1'b0;
    if (force_vctrl) begin
      level = tap(sel);
      clamp_high = 1'b0;
      holddn = 1'b0;
    end else begin
      needed = 0.5 + ((4 * nb + na) * 1e3 / ref_ps / middle_ghz(band) - 1.0) / gain;
      level = needed > 0.68 ? 0.68 : needed < 0.32 ? 0.32 : needed;
      clamp_high = needed > 0.68;
      holddn = needed < 0.32;
      slip_ps = ref_ps * (1.0 - ring_ghz() * ref_ps / 1e3 / (4 * nb + na));
      if (slip_ps < slip_limit * ref_ps && slip_ps > -slip_limit * ref_ps)
        fork settle(epoch); join_none
    end
  end

  task automatic settle(input int mine);
    #(settle_ps);
    if (epoch == mine) aligned = 1'b1;
  endtask

  always @(posedge wclr) wide = 1'b0;

  // FP and FDIV, one FDIV per reference edge once aligned
  // A reference that stops leaves the ring at its low clamp.
  real offset_ps = 0.0;
  real last_ref = 0.0;

  always @(posedge ref_clk) last_ref = $realtime;

  task automatic burst(input int b, input real fp_ps);
    for (int k = 0; k < b; k++) begin
      fp = 1'b1;
      fdiv = k == 0;
      #(fp_ps / 2) fp = 1'b0;
      #(fp_ps / 2);
      fdiv = 1'b0;
    end
  endtask

  initial forever begin
    int b;
    b = nb < 4 ? 4 : nb;
    if (en !== 1'b1 || ^{nb, na, band, force_vctrl} === 1'bx) begin
      #1000;
    end else if (aligned && !force_vctrl) begin
      if (!started) begin
        next_ps = last_ref + ref_ps + offset_ps;
        applied_ps = offset_ps;
        phase_ps = 0.0;
        started = 1'b1;
      end else begin
        next_ps += ref_ps + slip_ps + offset_ps - applied_ps;
        applied_ps = offset_ps;
        phase_ps += slip_ps;
        if (phase_ps > ref_ps / 2) phase_ps -= ref_ps;
        if (phase_ps < -ref_ps / 2) phase_ps += ref_ps;
      end
      if ((offset_ps + phase_ps > 200.0 || offset_ps + phase_ps < -200.0) && !wclr) wide = 1'b1;
      if (next_ps > $realtime) #(next_ps - $realtime);
      if ($realtime - last_ref > 1.5 * ref_ps) begin
        aligned = 1'b0;
        holddn = 1'b1;
        level = 0.32;
      end else
        burst(b, (ref_ps - 100.0) / b);
    end else begin
      burst(b, 1e3 * (4 * nb + na) / b / ring_ghz());
      if (!wclr) wide = 1'b1;
    end
  end

  assign holdup = clamp_high;
endmodule
