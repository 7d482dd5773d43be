* phase-frequency detector

.subckt pfd REF FB UP UPB DN DNB WIDE WCLR VDD VSS
xup REF RST UP UPB VDD VSS pfd_flop
xdn FB RST DN DNB VDD VSS pfd_flop
xrst UPB DNB RST VDD VSS pfd_reset
xwide UP DN WCLR WIDE VDD VSS pfd_wide
.ends pfd
