v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
pad_secondary.sch   isolation resistor and secondary clamp NMOS
================================================================} -240 -620 0 0 0.3 0.3 {}
C {iopin.sym} -240 -460 0 1 {name=p_pad lab=PAD}
C {iopin.sym} 400 -240 0 0 {name=p_core lab=CORE}
C {ipin.sym} -180 -100 0 0 {name=p_gate lab=GATE}
C {iopin.sym} -240 60 0 1 {name=p_vss lab=VSS}
N -240 60 20 60 {lab=VSS}
C {sg13g2_pr/rppd.sym} 20 -360 0 0 {name=RISO
w=2u
l=16u
b=0
m=1
model=rppd
body=VSS
spiceprefix=X}
N -240 -460 20 -460 {lab=PAD}
N 20 -460 20 -390 {lab=PAD}
N 20 -330 20 -130 {lab=CORE}
N 20 -240 400 -240 {lab=CORE}
T {2 kOhm isolation, holds CORE below
2.0 V until GATE is up} 150 -385 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MSEC
w=2.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -180 -100 -20 -100 {lab=GATE}
N 20 -100 20 -70 {lab=VSS}
N 20 -70 20 60 {lab=VSS}
T {3.3 nA off at ff and 85 C, minimum length
on once GATE is up during a positive zap} 110 -125 0 0 0.2 0.2 {layer=8}
