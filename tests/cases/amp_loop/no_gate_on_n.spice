* amp whose OTA input is on another net
.subckt amp in out vcm bias pd rstp rstn vdda vdd vss
xota p nfb out bias local vss ota
xc1 n vss cap_cmim w=67.4u l=67.4u m=8
.ends
