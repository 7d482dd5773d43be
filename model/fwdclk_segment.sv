// VCTRL between two filter events is v(t) = base + slope (t - start) + decay exp(-(t - start) / tau), time in ps.
// The filter publishes the five numbers as one vector, so a reader never sees a half-updated segment.
`ifndef FWDCLK_SEGMENT_SV
`define FWDCLK_SEGMENT_SV

package fwdclk_segment;

  typedef logic [319:0] segment_t;

  function automatic segment_t pack(input real start, base, slope, decay, tau);
    return {$realtobits(start), $realtobits(base), $realtobits(slope), $realtobits(decay), $realtobits(tau)};
  endfunction

  function automatic real start_of(input segment_t segment);
    return $bitstoreal(segment[319:256]);
  endfunction

  function automatic real voltage(input segment_t segment, input real time_ps);
    real offset, tau;
    offset = time_ps - $bitstoreal(segment[319:256]);
    tau = $bitstoreal(segment[63:0]);
    voltage = $bitstoreal(segment[255:192]) + $bitstoreal(segment[191:128]) * offset;
    if (tau > 0.0)
      voltage += $bitstoreal(segment[127:64]) * $exp(-offset / tau);
  endfunction

endpackage

`endif
