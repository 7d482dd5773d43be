.subckt outbuf CK REF ENV ENR OUT VDD VSS

* ring lane, held shut while the REF lane is open
Xring CK ENV ENRQ ENV RINGQ NGRING VDD VSS obuf_lane

* REF lane, held shut while ENV is high
Xref REF ENR ENV VDD ENRQ NGREF VDD VSS obuf_lane

Xdrive NGRING NGREF OUT VDD VSS obuf_drv
.ends outbuf
