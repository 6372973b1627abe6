* pad_cell, extracted by Magic
.subckt pad_cell PAD VDD VSS NWELL PWELL
Cw0 PAD VSS 1.5e-14
X0 PAD gate mid NWELL sg13_lv_pmos ad=10.4p pd=20.8u as=0.2p ps=1.8u w=0.3u l=0.4u pre_layout=0
X1 mid gate PAD NWELL sg13_lv_pmos ad=0.2p pd=1.8u as=10.4p ps=20.8u w=0.3u l=0.4u pre_layout=0
X2 PAD gate mid NWELL sg13_lv_pmos ad=10.4p pd=20.8u as=0.2p ps=1.8u w=0.3u l=0.4u pre_layout=0
X3 mid VDD VDD NWELL sg13_lv_pmos ad=0.2p pd=1.8u as=0.3p ps=2u w=0.3u l=1u pre_layout=0
X4 mid VDD VDD NWELL sg13_lv_pmos ad=0.2p pd=1.8u as=0.3p ps=2u w=0.3u l=1u pre_layout=0
X5 mid VDD VDD NWELL sg13_lv_pmos ad=0.2p pd=1.8u as=0.3p ps=2u w=0.3u l=1u pre_layout=0
X6 PAD VDD VSS PWELL sg13_lv_nmos ad=24p pd=48u as=0.3p ps=2u w=0.15u l=0.5u pre_layout=0
X7 PAD VDD VSS PWELL sg13_lv_nmos ad=24p pd=48u as=0.3p ps=2u w=0.15u l=0.5u pre_layout=0
X8 gate gate PAD NWELL sg13_lv_pmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.3u l=0.4u pre_layout=0
.ends
