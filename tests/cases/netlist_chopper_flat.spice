* First integrator with a chopped OTA1, flat extracted names
.subckt integ1 VDD VSS INP INN VREFP VREFN vcmi vcmo vbp vbpc vbnc vbn x1p x1n
+ p1 p1b p1i p1ib p1c p1cb p2 p2b dp dpb dn dnb rs rsb ch chb
X0 xota_ginp xota_chb sump VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X1 sumn xota_ch xota_ginp VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X2 xota_ginn xota_chb sumn VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X3 sump xota_ch xota_ginn VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X4 xota_tail xota_ginp xota_foldn xota_tail sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.4u pre_layout=0
X5 xota_foldn xota_ginp xota_tail xota_tail sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.4u pre_layout=0
X6 xota_tail xota_ginn xota_foldp xota_tail sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.4u pre_layout=0
X7 xota_foldp xota_ginn xota_tail xota_tail sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.4u pre_layout=0
X8 xota_tail xota_tail xota_tail xota_tail sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.4u pre_layout=0
X9 sump x1n cap_cmim l=9.08u w=9.08u
X10 sumn x1p cap_cmim l=9.08u w=9.08u
Cw0 VSS xota_ginp 3.5e-14
Cw1 xota_ginn VSS 1.5e-14
Cw2 xota_ginn xota_ginp 2e-15
Cw3 sump xota_tail 1e-15
.ends
