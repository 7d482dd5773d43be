// Block parameters of the real-number model at one corner. The model bench writes a file of this form in
// its run folder from the transistor block simulations at each corner.
// Written by benches/modelparams.py from hand-written values at tt (25 C, 0.70 V, schematic) kept in
// tests/test_modelparams.py, for the testbenches run by hand, the logic bench and the loop bench's step
// comparison.
`ifndef FWDCLK_PARAMS_SVH
`define FWDCLK_PARAMS_SVH

package fwdclk_params;

  // corner
  localparam string CORNER = "tt";
  localparam real VDD_V = 0.7000;
  localparam real TEMP_C = 25.0;
  localparam real RSCALE = 1.0000;
  localparam real CSCALE = 1.0000;

  // bias
  localparam real BIAS_START_NS = 8.000;

  // pfd
  localparam real PFD_CLK_Q_PS = 15.00;
  localparam real PFD_RESET_PS = 45.00;
  localparam real PFD_WIDE_PS = 250.00;

  // cp: UP and DN current of each TRIM code, and the small-signal gain over the DC current near alignment
  function automatic real cp_up_ua(input int code);
    case (code)
       0: return 36.540;
       1: return 38.062;
       2: return 39.585;
       3: return 41.108;
       4: return 42.630;
       5: return 44.153;
       6: return 45.675;
       7: return 47.197;
       8: return 48.720;
       9: return 50.242;
      10: return 51.765;
      11: return 53.288;
      12: return 54.810;
      13: return 56.333;
      14: return 57.855;
      15: return 59.377;
      16: return 60.900;
      17: return 62.422;
      18: return 63.945;
      19: return 65.468;
      20: return 66.990;
      21: return 68.513;
      22: return 70.035;
      23: return 71.558;
      24: return 73.080;
      25: return 74.602;
      26: return 76.125;
      27: return 77.648;
      28: return 79.170;
      29: return 80.692;
      30: return 82.215;
      31: return 83.737;
      default: return 0.0;
    endcase
  endfunction

  function automatic real cp_dn_ua(input int code);
    case (code)
       0: return 36.540;
       1: return 38.062;
       2: return 39.585;
       3: return 41.108;
       4: return 42.630;
       5: return 44.153;
       6: return 45.675;
       7: return 47.197;
       8: return 48.720;
       9: return 50.242;
      10: return 51.765;
      11: return 53.288;
      12: return 54.810;
      13: return 56.333;
      14: return 57.855;
      15: return 59.377;
      16: return 60.900;
      17: return 62.422;
      18: return 63.945;
      19: return 65.468;
      20: return 66.990;
      21: return 68.513;
      22: return 70.035;
      23: return 71.558;
      24: return 73.080;
      25: return 74.602;
      26: return 76.125;
      27: return 77.648;
      28: return 79.170;
      29: return 80.692;
      30: return 82.215;
      31: return 83.737;
      default: return 0.0;
    endcase
  endfunction

  function automatic real cp_gain(input int code);
    case (code)
       0: return 1.3817;
       1: return 1.3817;
       2: return 1.3817;
       3: return 1.3817;
       4: return 1.3817;
       5: return 1.3817;
       6: return 1.3817;
       7: return 1.3817;
       8: return 1.3817;
       9: return 1.3817;
      10: return 1.3817;
      11: return 1.3817;
      12: return 1.3817;
      13: return 1.3817;
      14: return 1.3817;
      15: return 1.3817;
      16: return 1.3817;
      17: return 1.3817;
      18: return 1.3817;
      19: return 1.3817;
      20: return 1.3817;
      21: return 1.3817;
      22: return 1.3817;
      23: return 1.3817;
      24: return 1.3817;
      25: return 1.3817;
      26: return 1.3817;
      27: return 1.3817;
      28: return 1.3817;
      29: return 1.3817;
      30: return 1.3817;
      31: return 1.3817;
      default: return 0.0;
    endcase
  endfunction
  localparam real CP_SPAN_PS = 15.50;

  // lpf: nominal passives, scaled by RSCALE and CSCALE in the model
  localparam real LPF_R_KOHM = 3.0000;
  localparam real LPF_C1_PF = 48.0000;
  localparam real LPF_C2_PF = 2.0000;
  localparam real LPF_CPAR_PF = 0.3000;

  // ladder taps as fractions of VDD
  localparam real TAP_VLO = 0.3200;
  localparam real TAP_V1 = 0.3560;
  localparam real TAP_VMID = 0.5000;
  localparam real TAP_V2 = 0.6440;
  localparam real TAP_VHI = 0.6800;

  // comparators and forcing switches
  localparam real CMP_HI_DELAY_PS = 300.00;
  localparam real CMP_LO_DELAY_PS = 300.00;
  localparam real CMP_HI_OFFSET_MV = 0.00;
  localparam real CMP_LO_OFFSET_MV = 0.00;
  localparam real FORCE_VCTRL_TAU_NS = 2.000;
  localparam real FORCE_VZ_TAU_NS = 20.000;

  // vco: frequency of each band at the VLO, VMID and VHI taps of VDD_V
  localparam real VCO_START_NS = 3.400;
  function automatic real ring_vlo_ghz(input int code);
    case (code)
       0: return 1.8932;
       1: return 2.0688;
       2: return 2.2617;
       3: return 2.4743;
       4: return 2.7091;
       5: return 2.9684;
       6: return 3.2556;
       7: return 3.5746;
       8: return 3.9299;
       9: return 4.3272;
      10: return 4.7716;
      11: return 5.2709;
      12: return 5.8335;
      13: return 6.4708;
      14: return 7.1941;
      15: return 8.0178;
      default: return 0.0;
    endcase
  endfunction

  function automatic real ring_vmid_ghz(input int code);
    case (code)
       0: return 2.1487;
       1: return 2.3477;
       2: return 2.5664;
       3: return 2.8072;
       4: return 3.0731;
       5: return 3.3666;
       6: return 3.6913;
       7: return 4.0516;
       8: return 4.4521;
       9: return 4.8991;
      10: return 5.3979;
      11: return 5.9559;
      12: return 6.5820;
      13: return 7.2867;
      14: return 8.0799;
      15: return 8.9736;
      default: return 0.0;
    endcase
  endfunction

  function automatic real ring_vhi_ghz(input int code);
    case (code)
       0: return 2.4086;
       1: return 2.6314;
       2: return 2.8763;
       3: return 3.1457;
       4: return 3.4432;
       5: return 3.7715;
       6: return 4.1343;
       7: return 4.5366;
       8: return 4.9833;
       9: return 5.4809;
      10: return 6.0349;
      11: return 6.6530;
      12: return 7.3437;
      13: return 8.1172;
      14: return 8.9818;
      15: return 9.9474;
      default: return 0.0;
    endcase
  endfunction

  // prescaler: PSC_FP_DELAY_PS and SWC_MC_DELAY_PS make up the modulus-control loop
  localparam real PSC_FP_DELAY_PS = 45.00;
  localparam real PSC_MC_SAMPLE_CYCLES = 2.0;
  localparam real PSC_REACH_GHZ = 13.500;
  function automatic real psc_share(input real ghz);
    return 1.0000;
  endfunction

  // swallow counters
  localparam real SWC_MC_DELAY_PS = 53.48;
  localparam real SWC_FDIV_DELAY_PS = 35.00;

  // tap: CLK_OUT's share of the period high at two frequencies, the delay of OCK after CK
  localparam real OUT_DUTY_LOW_GHZ = 4.0000;
  localparam real OUT_DUTY_LOW = 0.5006;
  localparam real OUT_DUTY_HIGH_GHZ = 6.0000;
  localparam real OUT_DUTY_HIGH = 0.5018;
  localparam real TAP_DELAY_PS = 25.00;

  // retime and outbuf
  localparam real RETIME_DELAY_PS = 20.00;
  localparam real OUTBUF_DELAY_PS = 25.00;

endpackage

`endif
