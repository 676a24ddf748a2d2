* amp, extracted by Magic
.subckt amp inp inn out vdd vss
X0 out inp tail vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X1 tail inp out vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X2 outb inn tail vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X3 vss vss vss vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.13n ps=1.2m w=1u l=0.5u pre_layout=0
X4 vdd out out vdd sg13_hv_pmos ad=76f pd=0.78u as=76f ps=0.78u w=0.4u l=0.5u pre_layout=0
X5 out out vdd vdd sg13_hv_pmos ad=76f pd=0.78u as=76f ps=0.78u w=0.4u
+ l=0.5u pre_layout=0
X6 tail inp out vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=2u l=0.5u pre_layout=0
X7 net_1 net_2 vss rsil l=35.625u w=0.5u
X8 vss vss vss rsil l=35.625u w=0.5u
Cw0 out inp 2.1e-16
Cw1 tail vss 4.2e-16
.ends amp
