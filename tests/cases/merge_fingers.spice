* merge_fingers   fingers of a stacked pair in both orientations, one row end
.subckt stack VDD VSS GATE
X0 VDD GATE mid VSS sg13_lv_nmos ad=0.96p pd=2.96u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 mid GATE VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 mid GATE VDD VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.96p ps=2.96u w=2u l=0.13u pre_layout=0
X3 VSS GATE mid VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 VDD GATE mid VSS sg13_lv_nmos ad=1.26p pd=5.26u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
Cw0 GATE VDD 1.26263e-15
Cw1 VDD mid 4.30963e-15
.ends stack
