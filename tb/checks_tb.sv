`timescale 1ps/1fs
`include "fwdclk_params.svh"
`include "fwdclk_segment.sv"

// Known cases for the model's own checks and the detector (+case=): output pulses, counter codes, VCTRL rails,
// comparator holds, detector pulses and cycle slips.
module checks_tb;

  string name;

  // output pulses through outbuf, ring clock enabled
  logic ck = 1'b0, out;
  fwdclk_outbuf outbuf (.ck(ck), .ref_clk(1'b0), .env(1'b1), .enr(1'b0), .out(out));

  task pulses(input real first_ps, input real second_ps);
    #1000 ck = 1'b1;
    #(first_ps) ck = 1'b0;
    #1000 ck = 1'b1;
    #(second_ps) ck = 1'b0;
    #1000;
    $display("shortest_half_ps %.1f violations %0d", outbuf.shortest_half_ps, outbuf.violations);
  endtask

  // counter codes
  logic fp = 1'b0, mc, fdiv;
  logic [2:0] nb;
  logic [1:0] na;
  fwdclk_swallow swallow (.fp(fp), .nb(nb), .na(na), .mc(mc), .fdiv(fdiv));

  task codes(input logic [2:0] b, input logic [1:0] a);
    nb = b;
    na = a;
    repeat (20) #250 fp = !fp;
    $display("violations %0d", swallow.violations);
  endtask

  // VCTRL against the rails
  logic holdup, holddn;
  real vctrl;
  fwdclk_segment::segment_t segment;
  fwdclk_lpf lpf (.current_ua(0.0), .force_vctrl(1'b0), .sel(2'd0), .bias_ready(1'b1), .vdd(0.7), .holdup(holdup),
                  .holddn(holddn), .vctrl(vctrl), .segment(segment));

  task rails(input real volts);
    #1000 lpf.preset(volts);
    #1000 $display("violations %0d", lpf.violations);
  endtask

  // a pump held on drives VCTRL into a comparator
  logic pump_up = 1'b0, pump_dn = 1'b0, clamp_high, clamp_low;
  real pumped_ua, clamped;
  fwdclk_segment::segment_t clamp_segment;
  fwdclk_cp pump (.up(pump_up), .dn(pump_dn), .holdup(clamp_high), .holddn(clamp_low), .dump(1'b0), .trim(5'd16),
                  .bias_ready(1'b1), .current_ua(pumped_ua));
  fwdclk_lpf clamp (.current_ua(pumped_ua), .force_vctrl(1'b0), .sel(2'd0), .bias_ready(1'b1), .vdd(0.7),
                    .holdup(clamp_high), .holddn(clamp_low), .vctrl(clamped), .segment(clamp_segment));

  task clamping(input real volts, input logic upward);
    real start, highest, lowest;
    // the holds settle from the preset before the pump starts
    #1000 clamp.preset(volts);
    #1000 start = $realtime;
    pump_up = upward;
    pump_dn = !upward;
    fork
      begin
        if (upward) @(posedge clamp_high);
        else @(posedge clamp_low);
        $display("hold_ps %.2f", $realtime - start);
      end
      begin
        highest = -1.0;
        lowest = 2.0;
        #20000;
        repeat (2000) begin
          #100;
          if (clamp.vctrl_now() > highest) highest = clamp.vctrl_now();
          if (clamp.vctrl_now() < lowest) lowest = clamp.vctrl_now();
        end
      end
    join
    $display("vctrl_min %.4f vctrl_max %.4f violations %0d", lowest, highest, clamp.violations);
  endtask

  // detector pulses for a lead of REF over FB (negative when FB leads), then WCLR
  logic detector_ref = 1'b0, detector_fb = 1'b0, wclr = 1'b0, up, dn, wide;
  real up_rise, dn_rise, up_ps, dn_ps;
  fwdclk_pfd pfd (.ref_clk(detector_ref), .fb(detector_fb), .wclr(wclr), .up(up), .dn(dn), .wide(wide));

  always @(posedge up) up_rise = $realtime;
  always @(negedge up) up_ps = $realtime - up_rise;
  always @(posedge dn) dn_rise = $realtime;
  always @(negedge dn) dn_ps = $realtime - dn_rise;

  task detecting(input real lead_ps);
    #1000;
    fork
      #(lead_ps < 0.0 ? -lead_ps : 0.0) detector_ref = 1'b1;
      #(lead_ps < 0.0 ? 0.0 : lead_ps) detector_fb = 1'b1;
    join
    #1000;
    $display("up_ps %.2f dn_ps %.2f wide %b", up_ps, dn_ps, wide);
    #100 wclr = 1'b1;
    #100 wclr = 1'b0;
    $display("wide after wclr %b", wide);
  endtask

  // pump charge through the detector for a lead of REF over FB, at trim 4
  logic charge_ref = 1'b0, charge_fb = 1'b0, charge_up, charge_dn, charge_wide;
  real charge_ua, charge_fc = 0.0, charge_since = 0.0, charge_last_ua = 0.0;
  fwdclk_pfd charge_pfd (.ref_clk(charge_ref), .fb(charge_fb), .wclr(1'b0), .up(charge_up), .dn(charge_dn),
                         .wide(charge_wide));
  fwdclk_cp charge_cp (.up(charge_up), .dn(charge_dn), .holdup(1'b0), .holddn(1'b0), .dump(1'b0), .trim(5'd4),
                       .bias_ready(1'b1), .current_ua(charge_ua));

  // uA times ps is 1e-3 fC
  always @(charge_ua) begin
    charge_fc += charge_last_ua * ($realtime - charge_since) * 1e-3;
    charge_since = $realtime;
    charge_last_ua = charge_ua;
  end

  task charging(input real lead_ps);
    #1000;
    fork
      #(lead_ps < 0.0 ? -lead_ps : 0.0) charge_ref = 1'b1;
      #(lead_ps < 0.0 ? 0.0 : lead_ps) charge_fb = 1'b1;
    join
    #1000;
    $display("charge_fc %.6f gain %.4f span_ps %.3f up_ua %.4f dn_ua %.4f reset_ps %.3f", charge_fc,
             fwdclk_params::cp_gain(4), fwdclk_params::CP_SPAN_PS, fwdclk_params::cp_up_ua(4),
             fwdclk_params::cp_dn_ua(4), fwdclk_params::PFD_RESET_PS);
  endtask

  // slips: FDIV period against a 4 ns reference, with LOCK held
  logic ref_clk = 1'b0, feedback = 1'b0, lock = 1'b0;
  fwdclk_slips slips (.ref_clk(ref_clk), .fdiv(feedback), .lock(lock));

  task slipping(input real period_ps, input real wobble_ps, input logic locked);
    lock = locked;
    fork
      repeat (40) begin
        ref_clk = 1'b1;
        #2000 ref_clk = 1'b0;
        #2000;
      end
      for (int cycle = 0; cycle < 40; cycle++) begin
        #(period_ps + ((cycle % 2) ? wobble_ps : -wobble_ps) - 200.0) feedback = 1'b1;
        #200 feedback = 1'b0;
      end
    join
    $display("slips %0d locked_slips %0d", slips.slip_count, slips.locked_slip_count);
  endtask

  initial begin
    if (!$value$plusargs("case=%s", name)) $fatal(1, "checks_tb needs +case=");
    if (name == "pulse_short_first") pulses(60.0, 90.0);
    else if (name == "pulse_short_last") pulses(90.0, 60.0);
    else if (name == "pulse_long") pulses(100.0, 90.0);
    else if (name == "n_24") codes(3'd6, 2'd0);
    else if (name == "n_15") codes(3'd3, 2'd3);
    else if (name == "b_below_a") codes(3'd2, 2'd3);
    else if (name == "n_unknown") codes(3'bx01, 2'd0);
    else if (name == "vctrl_inside") rails(0.3);
    else if (name == "vctrl_above") rails(0.8);
    else if (name == "vctrl_below") rails(-0.05);
    else if (name == "clamp_high") clamping(0.40, 1'b1);
    else if (name == "clamp_low") clamping(0.30, 1'b0);
    else if (name == "ref_leads_200") detecting(200.0);
    else if (name == "ref_leads_300") detecting(300.0);
    else if (name == "fb_leads_200") detecting(-200.0);
    else if (name == "fb_leads_300") detecting(-300.0);
    else if (name == "ref_leads_5") charging(5.0);
    else if (name == "fb_leads_5") charging(-5.0);
    else if (name == "ref_leads_60") charging(60.0);
    else if (name == "slip_locked") slipping(4100.0, 0.0, 1'b1);
    else if (name == "slip_unlocked") slipping(4100.0, 0.0, 1'b0);
    else if (name == "aligned_locked") slipping(4000.0, 5.0, 1'b1);
    else $fatal(1, "checks_tb: unknown case %s", name);
    $finish;
  end

endmodule
