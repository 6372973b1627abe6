v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
clamp_bigfet.sch   stacked rail clamp NMOS
================================================================} -240 -620 0 0 0.3 0.3 {}
C {iopin.sym} -240 -460 0 1 {name=p_vdd lab=VDD}
C {iopin.sym} -240 60 0 1 {name=p_vss lab=VSS}
C {ipin.sym} -180 -200 0 0 {name=p_gate lab=GATE}
N -240 -460 20 -460 {lab=VDD}
N -240 60 20 60 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MB1
w=2600u
l=0.13u
ng=1300
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MB2
w=2600u
l=0.13u
ng=1300
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 -460 20 -330 {lab=VDD}
N 20 -270 20 -130 {lab=MID}
N 20 -70 20 60 {lab=VSS}
N 20 -300 60 -300 {lab=VSS}
N 20 -100 60 -100 {lab=VSS}
N 60 -300 60 60 {lab=VSS}
N 20 60 60 60 {lab=VSS}
N -20 -300 -100 -300 {lab=GATE}
N -20 -100 -100 -100 {lab=GATE}
N -100 -300 -100 -100 {lab=GATE}
N -180 -200 -100 -200 {lab=GATE}
C {lab_wire.sym} 20 -200 0 0 {name=l_mid lab=MID}
T {two-high stack, 2 um fingers
1.33 A at 1.9 V, ss and 85 C
1.1 uA off at ff and 85 C, five times less than one device
one instance each with ng fingers, split arrays stall ngspice} 110 -330 0 0 0.2 0.2 {layer=8}
T {minimum length leaks least at ff and 85 C} 110 -130 0 0 0.2 0.2 {layer=8}
