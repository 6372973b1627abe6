* pad cell with sliced junctions, four slices per unit
.subckt pad_cell PAD VDD VSS NWELL PWELL
XMP PAD gate mid NWELL sg13_lv_pmos w=0.3u l=0.4u ng=1 m=3 ad=2.5p pd=5u as=0.0225p ps=0.3u
XMPJ PAD PAD PAD NWELL sg13_lv_pmos w=0.15u l=0.13u ng=1 m=9 ad=2.5p pd=5u as=1e-18 ps=1n
XMS mid VDD VDD NWELL sg13_lv_pmos w=0.3u l=1u ng=1 m=3 ad=0.0225p pd=0.3u as=0.3p ps=2u
XMN PAD VDD VSS PWELL sg13_lv_nmos w=0.15u l=0.5u ng=1 m=2 ad=6p pd=12u as=0.3p ps=2u
XMNJ PAD PAD PAD PWELL sg13_lv_nmos w=0.15u l=0.13u ng=1 m=6 ad=6p pd=12u as=1e-18 ps=1n
XMF gate gate PAD NWELL sg13_lv_pmos w=0.3u l=0.4u ng=1 m=1 ad=0.0225p pd=0.3u as=0.0225p ps=0.3u
.ends
