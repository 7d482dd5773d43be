* behavioural ring: 7.4% band steps, gain 0.6 f per volt about VMID
.subckt vco VCTRL BAND3 BAND2 BAND1 BAND0 EN NBIAS CK CKB OCK VDD VSS
.func on(x) {0.5*(1+tanh((x-vdd/2)/(0.03*vdd)))}
.model vco_osc d_osc(cntl_array=[0 20] freq_array=[0 20e9] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
.model vco_dac dac_bridge(out_low=0 out_high={vdd} t_rise=12p t_fall=12p)
.model vco_inv d_inverter(rise_delay=1p fall_delay=1p)
bctl ctl VSS V = 0.1 + 2.7*pow(1.074, 8*on(v(BAND3)) + 4*on(v(BAND2)) + 2*on(v(BAND1)) + on(v(BAND0)))
+ * (1 + 0.6*(v(VCTRL) - vdd/2)) * on(v(EN))
aosc ctl dck vco_osc
ainv dck dckb vco_inv
adac [dck dckb dck] [CK CKB OCK] vco_dac
.ends vco
