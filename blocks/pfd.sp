* phase-frequency detector

.subckt pfd REF FB UP UPB DN DNB WIDE WCLR VDD VSS
xup REF RST UP UPB SETU VDD VSS pfd_flop
xdn FB RST DN DNB SETD VDD VSS pfd_flop
xrst SETU SETD RST VDD VSS pfd_reset
xwide UP DN WCLR WIDE VDD VSS pfd_wide
.ends pfd
