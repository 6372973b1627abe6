* pad_steer with unequal units, written for the junction test
.subckt pad_steer PAD VDD VSS
XMPS PAD VDD VDD VDD sg13_lv_pmos w=0.8u l=0.4u ng=1 m=20 ad=1.1p pd=4.5u as=0.3p ps=2u
XMNS PAD VSS VSS VSS sg13_lv_nmos w=0.15u l=0.15u ng=1 m=12 ad=1.1p pd=3u as=0.3p ps=2u
XMNX PAD VSS VSS VSS sg13_lv_nmos w=0.15u l=0.15u ng=1 m=1 ad=1.1p
+ pd=0.5u as=0.3p ps=2u
XMNR VSS VSS PAD VSS sg13_lv_nmos w=0.15u l=0.15u ng=1 m=4 ad=0.3p pd=2u as=1.1p ps=1.5u
.ends
.subckt other PAD VDD VSS
XMBIG PAD VSS VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1 m=1 ad=1p pd=1000u as=1p ps=1u
.ends
