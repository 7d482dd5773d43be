`timescale 1ps/1fs
`include "fwdclk_params.svh"
`include "fwdclk_segment.sv"

module fwdclk_lpf (
  input  real                      current_ua,
  input  logic                     force_vctrl,
  input  logic [1:0]               sel,
  input  logic                     bias_ready,
  input  real                      vdd,
  output logic                     holdup,
  output logic                     holddn,
  output real                      vctrl,     // at the last filter event; vctrl_now() gives it at any time
  output fwdclk_segment::segment_t segment
);
  import fwdclk_params::*;
  import fwdclk_segment::*;

  localparam real HORIZON_PS = 1e9;

  real resistance_kohm = LPF_R_KOHM * RSCALE;
  real c_ctrl_pf = LPF_C2_PF * CSCALE + LPF_CPAR_PF;
  real c_z_pf = LPF_C1_PF * CSCALE;

  // node voltages at the last event
  real v_ctrl, v_z, since;

  // VCTRL and VZ from that event on
  real base, slope, decay, tau;
  real vz_base, vz_slope, vz_decay, vz_tau;

  logic above, below;
  logic outside;
  int   violations;
  bit   preset_due;
  real  preset_volts;
  event restart;

  initial begin
    v_ctrl = 0.0;
    v_z = 0.0;
    since = 0.0;
    vctrl = 0.0;
    above = 1'b0;
    below = 1'b1;
    outside = 1'b0;
    violations = 0;
    holdup = 1'b0;
    holddn = 1'b0;
    segment = pack(0.0, 0.0, 0.0, 0.0, 0.0);
  end

  // testbenches start the loop from a given control voltage, VZ included
  task preset(input real volts);
    preset_volts = volts;
    preset_due = 1'b1;
    -> restart;
  endtask

  function automatic real vctrl_now();
    vctrl_now = voltage(segment, $realtime);
  endfunction

  function automatic real tap_volts();
    if (sel === 2'd1) return TAP_V1 * vdd;
    if (sel === 2'd2) return TAP_V2 * vdd;
    return TAP_VMID * vdd;
  endfunction

  function automatic real vhi();
    return TAP_VHI * vdd + CMP_HI_OFFSET_MV * 1e-3;
  endfunction

  function automatic real vlo();
    return TAP_VLO * vdd + CMP_LO_OFFSET_MV * 1e-3;
  endfunction

  function automatic real at(input real offset);
    at = base + slope * offset;
    if (tau > 0.0) at += decay * $exp(-offset / tau);
  endfunction

  // first offset at which VCTRL is beyond level in the given direction, or -1. VCTRL has at most one extremum in a
  // segment, so it is searched as up to two monotone pieces.
  function automatic real crossing(input real level, input bit rising);
    real ends[0:2];
    real low, high, middle, ratio;
    int pieces;
    ends[0] = 1e-3;
    pieces = 1;
    if (tau > 0.0 && decay != 0.0 && slope != 0.0) begin
      ratio = slope * tau / decay;
      if (ratio > 0.0 && ratio < 1.0 && -tau * $ln(ratio) > ends[0]) begin
        ends[pieces] = -tau * $ln(ratio);
        pieces++;
      end
    end
    ends[pieces] = HORIZON_PS;
    for (int piece = 0; piece < pieces; piece++) begin
      low = ends[piece];
      high = ends[piece + 1];
      if ((at(low) > level) == rising) return low;
      if ((at(high) > level) == rising) begin
        for (int step = 0; step < 80 && high - low > 1e-4; step++) begin
          middle = 0.5 * (low + high);
          if ((at(middle) > level) == rising) high = middle;
          else low = middle;
        end
        return high;
      end
    end
    return -1.0;
  endfunction

  real        planned_current, planned_vdd;
  logic       planned_force;
  logic [1:0] planned_sel;

  function automatic bit moved();
    return current_ua != planned_current || force_vctrl !== planned_force || sel !== planned_sel
           || vdd != planned_vdd || preset_due;
  endfunction

  task plan();
    real total, mean, spread, settled;
    planned_current = current_ua;
    planned_force = force_vctrl;
    planned_sel = sel;
    planned_vdd = vdd;
    // the pump current is constant between events, so both nodes follow closed forms until the next one
    if (force_vctrl === 1'b1) begin
      if ($isunknown(sel) || sel == 2'd3) report($sformatf("FORCE with SEL = %b", sel));
      // the forcing switches overpower the pump, whose current is left out while they are on
      base = tap_volts();
      slope = 0.0;
      decay = v_ctrl - base;
      tau = FORCE_VCTRL_TAU_NS * 1e3;
      vz_base = base;
      vz_slope = 0.0;
      vz_decay = v_z - base;
      vz_tau = FORCE_VZ_TAU_NS * 1e3;
    end else begin
      // charge moves between the nodes with one time constant while the mean follows the pump current
      total = c_ctrl_pf + c_z_pf;
      mean = (c_ctrl_pf * v_ctrl + c_z_pf * v_z) / total;
      spread = v_ctrl - v_z;
      settled = current_ua * resistance_kohm * c_z_pf / total * 1e-3;
      tau = resistance_kohm * c_ctrl_pf * c_z_pf / total * 1e3;
      slope = current_ua / total * 1e-6;
      base = mean + c_z_pf / total * settled;
      decay = c_z_pf / total * (spread - settled);
      vz_base = mean - c_ctrl_pf / total * settled;
      vz_slope = slope;
      vz_decay = -c_ctrl_pf / total * (spread - settled);
      vz_tau = tau;
    end
    segment = pack(since, base, slope, decay, tau);
  endtask

  task advance();
    real offset;
    offset = $realtime - since;
    v_ctrl = at(offset);
    v_z = vz_base + vz_slope * offset;
    if (vz_tau > 0.0) v_z += vz_decay * $exp(-offset / vz_tau);
    since = $realtime;
    if (preset_due) begin
      v_ctrl = preset_volts;
      v_z = preset_volts;
      preset_due = 1'b0;
    end
    vctrl = v_ctrl;
    if (v_ctrl < 0.0 || v_ctrl > vdd) begin
      if (!outside) report($sformatf("VCTRL %.4f V outside the rails", v_ctrl));
      outside = 1'b1;
    end else
      outside = 1'b0;
  endtask

  // crossing timer: a delayed write of its own number, so a later event retires it
  int crossing_number = 0;
  int crossing_timer = 0;

  initial begin
    real to_high, to_low, next;
    bit timed, was_above, was_below;
    #0;
    forever begin
      if (preset_due) advance();
      plan();
      to_high = crossing(vhi(), !above);
      to_low = crossing(vlo(), below);
      next = to_high;
      if (to_low >= 0.0 && (next < 0.0 || to_low < next)) next = to_low;
      crossing_number++;
      if (next >= 0.0) crossing_timer <= #(next) crossing_number;
      do begin
        @(crossing_timer or current_ua or force_vctrl or sel or vdd or restart);
        timed = crossing_timer == crossing_number;
      end while (!timed && !moved());
      was_above = above;
      was_below = below;
      advance();
      above = v_ctrl > vhi();
      below = v_ctrl < vlo();
      // a crossing wake can land a femtosecond short of the level
      if (timed && next == to_high) above = !was_above;
      if (timed && next == to_low) below = !was_below;
    end
  end

  // comparators, transport delay
  always @(above or bias_ready) holdup <= #(CMP_HI_DELAY_PS) (above && bias_ready === 1'b1);
  always @(below or bias_ready) holddn <= #(CMP_LO_DELAY_PS) (below && bias_ready === 1'b1);

  task report(input string message);
    violations++;
    if (violations <= 10) $display("%t fwdclk_lpf: %s", $realtime, message);
  endtask

endmodule
