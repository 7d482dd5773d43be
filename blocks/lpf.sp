.subckt lpf VCTRL VZ FORCE SEL1 SEL0 HOLDUP HOLDDN NBIAS VDD VSS
xladder VHI V2 VMID V1 VLO VDD VSS lpf_ladder
xup VCTRL VHI NBIAS HOLDUP VDD VSS lpf_cmphi
xdn VCTRL VLO NBIAS HOLDDN VDD VSS lpf_cmplo
xforce FORCE SEL1 SEL0 V1 VMID V2 NBIAS VZ VDD VSS lpf_force

* loop filter
rf VCTRL VZ {3k*rscale}
c1 VZ VSS {48p*cscale}
c2 VCTRL VSS {2p*cscale}
cw VCTRL VSS {0.15f*wire}
.ends lpf
