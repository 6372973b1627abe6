* pad_cell, rc extraction
.subckt pad_cell PAD VDD VSS NWELL PWELL
X0 PAD__1 gate__1 mid__1 NWELL__well sg13_lv_pmos ad=10.4p pd=20.8u as=0.2p ps=1.8u w=0.3u l=0.4u
X1 mid__2 gate__1 PAD__2 NWELL__well sg13_lv_pmos ad=0.2p pd=1.8u as=10.4p ps=20.8u w=0.3u l=0.4u
X2 PAD__3 gate mid NWELL__well sg13_lv_pmos ad=10.4p pd=20.8u as=0.2p ps=1.8u w=0.3u l=0.4u
X6 PAD__4 VDD VSS PWELL__1 sg13_lv_nmos ad=24p pd=48u as=0.3p ps=2u w=0.15u l=0.5u
X7 PAD__5 VDD__2 VSS PWELL__2 sg13_lv_nmos ad=24p pd=48u as=0.3p ps=2u w=0.15u l=0.5u
X8 gate gate PAD__6 NWELL__well sg13_lv_pmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.3u l=0.4u
R1 PAD PAD__1 0.3
R2 PAD PAD__2 0.3
R3 PAD PAD__3 0.3
R4 PAD PAD__4 0.4
R5 PAD PAD__5 0.4
R6 PAD PAD__6 50
R7 NWELL NWELL__well 0.05
R8 PWELL PWELL__1 1.0
R9 PWELL PWELL__2 3.0
.ends
