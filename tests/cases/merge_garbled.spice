* merge_garbled   an instance that lost its nets
.subckt broken A B G VSS
X0 A G B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X1 A G sg13_lv_nmos ad=0.38p pd=2.38u w=2u l=0.13u
.ends broken
