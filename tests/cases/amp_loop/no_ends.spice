* amp without its .ends
.subckt amp in out vcm bias pd rstp rstn vdda vdd vss
xota p n out bias local vss ota
