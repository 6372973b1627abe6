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
l=108u
b=0
m=1
model=rhigh
body=VSS
spiceprefix=X}
N -400 -200 -280 -200 {lab=GATE}
C {lab_pin.sym} -280 -140 0 0 {name=l_sg2 sig_type=std_logic lab=SG}
T {about 300 kOhm: GATE lifts SG, at most a diode above
CORE since SG is MDET's drain in its well; the pull-down
of SG in operation; with 50 kOhm the detector lost SG when
the clamp fired (CORE 1.99 V for 1.94 V, ss, 1.32 V, 10 ns)} -620 -120 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MDET
w=4u
l=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 160 -100 200 -100 {lab=TRIG}
C {lab_pin.sym} 280 -100 0 0 {name=l_ts1 sig_type=std_logic lab=TSLOW}
C {lab_pin.sym} 320 -130 0 1 {name=l_core1 sig_type=std_logic lab=CORE}
C {lab_pin.sym} 320 -100 0 1 {name=l_core2 sig_type=std_logic lab=CORE}
C {lab_pin.sym} 320 -70 0 1 {name=l_sg3 sig_type=std_logic lab=SG}
T {detector, on once CORE passes TSLOW by a threshold;
0.2 um fires 30 mV lower than 0.3 um for the same
leakage, about 6 nA with CORE at VDD; well on CORE} 360 -60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rhigh.sym} 200 -70 0 0 {name=RTS
w=0.5u
l=144u
b=0
m=1
model=rhigh
body=VSS
spiceprefix=X}
C {lab_pin.sym} 200 -40 0 0 {name=l_ts2 sig_type=std_logic lab=TSLOW}
C {sg13g2_pr/cap_cmim.sym} 200 50 0 0 {name=CTS
w=8u
l=8u
m=1
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 200 20 0 0 {name=l_ts3 sig_type=std_logic lab=TSLOW}
C {lab_pin.sym} 200 80 0 0 {name=l_vss4 sig_type=std_logic lab=VSS}
T {about 400 kOhm and 100 fF, 40 ns: TSLOW holds the
pre-zap rail while the rail rises before the clamp
fires (40 mV less on CORE, ss, 1.32 V, 10 ns edge);
lags TRIG by 10 mV on the 5 us ramp} 240 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 560 -360 0 0 {name=CSG
w=4u
l=4u
m=1
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 560 -390 0 0 {name=l_pad1 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 560 -330 0 0 {name=l_sg4 sig_type=std_logic lab=SG}
T {4 um by 4 um, about 25 fF: the pad's edge lifts SG
before the detector fires, which is late when the pad
idles at VDD (CORE 1.82 V against 2.22 V without it,
+2 kV, 2 ns edge, ss, 1.32 V); larger pulls SG down
further when the clamp fires and the pad falls} 600 -430 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -100 0 0 {name=MSGD
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 560 -100 0 0 {name=l_vss1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 -130 0 1 {name=l_sg5 sig_type=std_logic lab=SG}
C {lab_pin.sym} 600 -100 0 1 {name=l_vss2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 -70 0 1 {name=l_vss3 sig_type=std_logic lab=VSS}
T {n+ diffusion on SG, gate off: holds SG a diode
below VSS when CSG pulls it down in a negative
zap (-0.90 V at ff, -2 kV from VDD); no drain
voltage, so no leakage in operation} 640 -60 0 0 0.2 0.2 {layer=8}
