* amp as Magic extracts it, cut down to a few devices of each kind
.subckt amp in out vcm bias pd rstp rstn vdda vdd vss
X0 vdda pd local vdda sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X2 xota_x p xota_tail vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X8 xota_tail n xota_m vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X25 xota_m n xota_tail vss sg13_lv_nmos ad=0.95p pd=5.38u
+ as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X16 out n cap_cmim l=46.85u w=46.85u
X70 n rstn reset vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X71 n rstn_b reset n sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X3 net_41 net_78 vss rppd l=36.08u
C0 n vss 1.2e-15
C1 xota_tail vss 3.4e-15
.ends
