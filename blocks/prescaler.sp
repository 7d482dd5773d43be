* MC sets the ratio of the FP period in which it changes. It must settle before the CK rising edge two input
* cycles after the edge that raised FP, so the swallow counters get two input cycles less the CK-to-FP delay
* and this setup time.
.subckt prescaler CK CKB MC FP VDD VSS

* 2/3 core
XL1 I1 Q2 CK CKB A1 Q1 VDD VSS psc_latch_nand
XI1 Q1 I1 VDD VSS psc_inv
XOR I1 M MB D2 VDD VSS psc_or
XL2 D2 CK CKB A2 Q2 VDD VSS psc_latch

* asynchronous divide by 2 on the falling edge of Q1
XT I1 QA QAB VDD VSS psc_tff
XFP QAB FP VDD VSS psc_inv

* modulus logic, M low for a divide by 3
XMCB MC MCB VDD VSS psc_inv
XMD MC MCB QA QAB M MB VDD VSS psc_mode

.ends
