* a two-stage buffer in the form that signoff extract writes, for the upset study's tests
.subckt exsyl_buf_6 A X VDD VSS
X0 X net1 VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X1 net1 A VDD VDD sg13_lv_pmos ad=0.2996p pd=1.655u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X2 X net1 VDD VDD sg13_lv_pmos ad=0.3108p pd=1.675u as=0.3696p ps=1.78u w=1.12u l=0.13u pre_layout=0
X3 net1 A VSS VSS sg13_lv_nmos ad=0.19795p pd=1.275u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
Cw0 A VDD 1.5091e-16
Cw1 X net1 2.337e-16
.ends exsyl_buf_6
