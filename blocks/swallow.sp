* swallow: program counter B and swallow counter A of the pulse-swallow divider

.subckt swallow FP NB2 NB1 NB0 NA1 NA0 MC FDIV VDD VSS
* NB and NA load on the FP rising edge that ends the FDIV pulse. A code written just after FDIV rises sets the
* period that began at that edge; one that settles later waits for the following terminal count.
* MC must move on the rising edge of FP, because the prescaler decides divide by 5 two input cycles later.

* clock, counting on the rising edge of FP
xck FP CKP CKN VDD VSS swc_ckgen

* terminal count, registered one cycle ahead from P = 2
xta T P2 TA VDD VSS swc_nor2
xtb P1B P0 TBN VDD VSS swc_nor2
xtd TA TBN DT VDD VSS swc_nand2
xt DT CKP CKN TB T VDD VSS swc_dff

* program counter: load NB at terminal count, else count down
xd0 T TB NB0 P0B D0 VDD VSS swc_mux2
xp0 D0 CKP CKN P0 P0B VDD VSS swc_dff
xx1 P0 P0B P1 P1B X1 VDD VSS swc_mux2
xd1 T TB NB1 X1 D1 VDD VSS swc_mux2
xp1 D1 CKP CKN P1 P1B VDD VSS swc_dff
xy0 P1 P0 Y0 VDD VSS swc_nor2
xx2 P2B Y0 X2 VDD VSS swc_nor2
xd2 T TB NB2 X2 D2 VDD VSS swc_mux2
xp2 D2 CKP CKN P2 P2B VDD VSS swc_dff

* swallow counter: load NA at terminal count, else count down to zero and stay
xu1 S1B S0B U1 VDD VSS swc_nor2
xe1 T TB NA1 U1 DS1 VDD VSS swc_mux2
xs1 DS1 CKP CKN S1 S1B VDD VSS swc_dff
xu0 S1B S0 U0 VDD VSS swc_nor2
xe0 T TB NA0 U0 DS0 VDD VSS swc_mux2
xs0 DS0 CKP CKN S0 S0B VDD VSS swc_dff

* modulus control, registered so that MC moves one flop delay after the clock
xw NA1 NA0 W VDD VSS swc_nor2
xwo W WO VDD VSS swc_inv
xem T TB WO S1 DM VDD VSS swc_mux2
xm DM CKP CKN MC MCB VDD VSS swc_dff

* divider output
xo TB FDIV VDD VSS swc_drv
.ends swallow
