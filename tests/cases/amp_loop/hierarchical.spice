* the schematic of amp with the ota, cut down to a few devices
.subckt ota inp inn out bias vdd vss
xpair inp inn x m tail vss input_pair
xmt tail bias vss vss sg13_lv_nmos w=380u l=1u ng=76
.ends
.subckt amp in out vcm bias pd rstp rstn vdda vdd vss
xheader local pd vdda vdda sg13_lv_pmos w=250u l=0.5u ng=50
xota p n out bias local vss ota
xc1 n vss cap_cmim w=67.4u l=67.4u m=8
xrstn_n n rstn reset vss sg13_lv_nmos w=85u l=0.13u ng=17
.ends
