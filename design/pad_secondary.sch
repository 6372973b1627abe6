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
C {ipin.sym} -400 -200 0 0 {name=p_gate lab=GATE}
C {ipin.sym} 160 -100 0 0 {name=p_trig lab=TRIG}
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
2.0 V until SG is up} 150 -385 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MSEC
w=2.4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l_sg1 sig_type=std_logic lab=SG}
N 20 -100 20 -70 {lab=VSS}
N 20 -70 20 60 {lab=VSS}
T {3.3 nA off at ff and 85 C, minimum length;
on once SG is up during a zap} -250 -30 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rhigh.sym} -280 -170 0 0 {name=RSG
w=0.5u
l=18u
b=0
m=1
model=rhigh
body=VSS
spiceprefix=X}
N -400 -200 -280 -200 {lab=GATE}
C {lab_pin.sym} -280 -140 0 0 {name=l_sg2 sig_type=std_logic lab=SG}
T {about 50 kOhm: GATE lifts SG, at most a diode above CORE
since SG is MDET's drain in its well; the
detector outdrives it while GATE is held low; also
the pull-down of SG in operation} -560 -120 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MDET
w=4u
l=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 160 -100 280 -100 {lab=TRIG}
C {lab_pin.sym} 320 -130 0 1 {name=l_core1 sig_type=std_logic lab=CORE}
C {lab_pin.sym} 320 -100 0 1 {name=l_core2 sig_type=std_logic lab=CORE}
C {lab_pin.sym} 320 -70 0 1 {name=l_sg3 sig_type=std_logic lab=SG}
T {detector, on once CORE passes TRIG by a threshold;
0.2 um fires 30 mV lower than 0.3 um for the same
leakage, about 6 nA with CORE at VDD; well on CORE} 360 -60 0 0 0.2 0.2 {layer=8}
