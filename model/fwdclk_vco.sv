`timescale 1ps/1fs
`include "fwdclk_params.svh"
`include "fwdclk_segment.sv"

module fwdclk_vco (
  input  logic                     en,
  input  logic                     bias_ready,
  input  logic [3:0]               band,
  input  fwdclk_segment::segment_t segment,
  input  real                      vdd,
  output logic                     ck,
  output logic                     ckb
);
  import fwdclk_params::*;
  import fwdclk_segment::*;

  // frequency factor for supply and temperature, set by testbenches while running
  real drift = 1.0;

  logic started;
  real  phase, since;

  // what the last interval ran on: VCTRL segment, tuning curve of the band, drift
  real seg_start, seg_base, seg_slope, seg_decay, seg_tau;
  real low, high, f_low, f_high, slope_low, slope_high, c0, c1, c2, f_floor, held_drift;
  bit  tuned;

  // quadratic through the three measured taps, straight beyond them with the end slope
  task tune(input logic [3:0] code, input real supply);
    real middle, f_middle, a, b, c;
    tuned = !$isunknown(code);
    if (!tuned) return;
    low = TAP_VLO * supply;
    middle = TAP_VMID * supply;
    high = TAP_VHI * supply;
    f_low = ring_vlo_ghz(code);
    f_middle = ring_vmid_ghz(code);
    f_high = ring_vhi_ghz(code);
    a = f_low / ((low - middle) * (low - high));
    b = f_middle / ((middle - low) * (middle - high));
    c = f_high / ((high - low) * (high - middle));
    c2 = a + b + c;
    c1 = -a * (middle + high) - b * (low + high) - c * (low + middle);
    c0 = a * middle * high + b * low * high + c * low * middle;
    slope_low = c1 + 2.0 * c2 * low;
    slope_high = c1 + 2.0 * c2 * high;
    f_floor = 0.1 * f_low;
  endtask

  function automatic real tuning_ghz(input real volts);
    real frequency;
    if (volts < low) frequency = f_low + (volts - low) * slope_low;
    else if (volts > high) frequency = f_high + (volts - high) * slope_high;
    else frequency = c0 + volts * (c1 + volts * c2);
    return frequency < f_floor ? f_floor : frequency;
  endfunction

  function automatic real frequency_now();
    return tuned ? held_drift * tuning_ghz(voltage(segment, $realtime)) : 0.0;
  endfunction

  segment_t   held_segment;
  logic [3:0] held_band = 4'bxxxx;
  real        held_vdd = 0.0;

  task hold_inputs();
    if (segment !== held_segment) begin
      held_segment = segment;
      seg_start = $bitstoreal(segment[319:256]);
      seg_base = $bitstoreal(segment[255:192]);
      seg_slope = $bitstoreal(segment[191:128]);
      seg_decay = $bitstoreal(segment[127:64]);
      seg_tau = $bitstoreal(segment[63:0]);
    end
    if (band !== held_band || vdd != held_vdd) begin
      held_band = band;
      held_vdd = vdd;
      tune(band, vdd);
    end
    held_drift = drift;
    since = $realtime;
  endtask

  // VCTRL and its slope at since; over a half-period VCTRL is close to a straight line, so the frequency at the
  // interval's midpoint gives the ring cycles to second order
  real v_since, dv_since;

  task at_since();
    real offset, fall;
    offset = since - seg_start;
    v_since = seg_base + seg_slope * offset;
    dv_since = seg_slope;
    if (seg_tau > 0.0) begin
      fall = seg_decay * $exp(-offset / seg_tau);
      v_since += fall;
      dv_since -= fall / seg_tau;
    end
  endtask

  function automatic real cycles(input real interval);
    return held_drift * tuning_ghz(v_since + 0.5 * interval * dv_since) * interval * 1e-3;
  endfunction

  function automatic real time_to(input real wanted);
    real interval;
    if (!tuned) return -1.0;
    interval = wanted / (held_drift * tuning_ghz(v_since) * 1e-3);
    return interval * wanted / cycles(interval);
  endfunction

  // V-I converter start; a timer is a delayed write of its own number, so a later EN change retires it
  int start_number = 0;
  int start_timer = 0;
  wire powered = en === 1'b1 && bias_ready === 1'b1;

  initial started = 1'b0;

  always @(powered) begin
    start_number++;
    started = 1'b0;
    if (powered) start_timer <= #(VCO_START_NS * 1e3) start_number;
  end

  always @(start_timer) if (start_timer == start_number && powered) started = 1'b1;

  // ring edges, by the same kind of timer
  int edge_number = 0;
  int edge_timer = 0;

  task schedule();
    real interval;
    edge_number++;
    interval = time_to(0.5 - phase);
    if (interval >= 0.0) edge_timer <= #(interval) edge_number;
  endtask

  function automatic bit inputs_moved();
    return segment !== held_segment || band !== held_band || drift != held_drift || vdd != held_vdd;
  endfunction

  always begin
    bit timed;
    ck = 1'b0;
    ckb = 1'b1;
    phase = 0.0;
    wait (started === 1'b1);
    hold_inputs();
    at_since();
    schedule();
    while (started === 1'b1) begin
      @(edge_timer or segment or band or drift or vdd or started);
      timed = edge_timer == edge_number;
      if (timed || inputs_moved()) begin
        phase += cycles($realtime - since);
        hold_inputs();
        at_since();
        // an edge due in the same step as another event can wake on that event first
        if (timed || phase > 0.5 - 1e-9) begin
          phase -= 0.5;
          ck = !ck;
          ckb = !ck;
        end
        schedule();
      end
    end
  end

endmodule
