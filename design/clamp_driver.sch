v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
clamp_driver.sch   three-stage gate driver of the rail clamp
================================================================} -240 -620 0 0 0.3 0.3 {}
C {iopin.sym} -240 -460 0 1 {name=p_vdd lab=VDD}
C {iopin.sym} -240 60 0 1 {name=p_vss lab=VSS}
C {ipin.sym} -180 -200 0 0 {name=p_trig lab=TRIG}
C {opin.sym} 1960 -200 0 0 {name=p_gate lab=GATE}
N -240 -460 1760 -460 {lab=VDD}
N -240 60 1300 60 {lab=VSS}
N -180 -200 -20 -200 {lab=TRIG}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1
w=40u
l=0.2u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MN1
w=0.6u
l=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 -460 20 -330 {lab=VDD}
N 20 -300 20 -330 {lab=VDD}
N 20 -270 20 -130 {lab=N1}
N 20 -100 20 -70 {lab=VSS}
N 20 -70 20 60 {lab=VSS}
N -20 -300 -20 -100 {lab=TRIG}
T {charges CN1 within 0.2 ns once
the rail leads TRIG by a threshold} 110 -325 0 0 0.2 0.2 {layer=8}
T {weak long release of N1 with CN1,
the hold of at least 1 us} 110 -125 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rhigh.sym} 660 -300 0 0 {name=R2
w=0.5u
l=92u
b=0
m=1
model=rhigh
body=VSS
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -100 0 0 {name=MN2
w=16u
l=0.13u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 660 -460 660 -330 {lab=VDD}
N 660 -270 660 -130 {lab=N2}
N 660 -100 660 -70 {lab=VSS}
N 660 -70 660 60 {lab=VSS}
N 620 -300 620 -100 {lab=N1}
T {lifts N2 within about 0.4 us after the hold;
longer would let N2 lag a cold 5 us ramp} 750 -325 0 0 0.2 0.2 {layer=8}
T {pulls N2 down as soon as N1 rises} 750 -125 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -300 0 0 {name=MP3
w=300u
l=0.2u
ng=60
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -100 0 0 {name=MN3
w=5u
l=0.26u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1300 -460 1300 -330 {lab=VDD}
N 1300 -300 1300 -330 {lab=VDD}
N 1300 -270 1300 -130 {lab=GATE}
N 1300 -100 1300 -70 {lab=VSS}
N 1300 -70 1300 60 {lab=VSS}
N 1260 -300 1260 -100 {lab=N2}
T {last stage, drives the BigFET gate
within the turn-on budget from a charged rail} 1390 -325 0 0 0.2 0.2 {layer=8}
T {holds GATE low in operation; narrow,
so GATE follows the slow N2 down in about 0.5 us} 1390 -125 0 0 0.2 0.2 {layer=8}
N 20 -200 240 -200 {lab=N1}
N 240 -200 620 -200 {lab=N1}
C {lab_wire.sym} 240 -200 0 0 {name=l_n1 lab=N1}
N 660 -200 880 -200 {lab=N2}
N 880 -200 1260 -200 {lab=N2}
C {lab_wire.sym} 880 -200 0 0 {name=l_n2 lab=N2}
C {sg13g2_pr/cap_cmim.sym} 1120 -100 0 0 {name=CN2
w=20u
l=20u
m=1
model=cap_cmim
spiceprefix=X}
N 1120 -200 1120 -130 {lab=N2}
N 1120 -70 1120 60 {lab=VSS}
T {holds N2 at its old level through a rail step,
so the last stage turns on at once from either state} 1135 -60 0 0 0.2 0.2 {layer=8}
N 1300 -200 1960 -200 {lab=GATE}
C {sg13g2_pr/cap_cmim.sym} 1760 -300 0 0 {name=CB
w=80u
l=80u
m=1
model=cap_cmim
spiceprefix=X}
N 1760 -460 1760 -330 {lab=VDD}
N 1760 -270 1760 -200 {lab=GATE}
T {boost, couples GATE up on a fast edge;
as Miller capacitance it slows the rail recovery at release} 1775 -262 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 480 -100 0 0 {name=CN1
w=20u
l=39.2u
m=1
model=cap_cmim
spiceprefix=X}
N 480 -200 480 -130 {lab=N1}
N 480 -70 480 60 {lab=VSS}
T {hold capacitor; also keeps N1 low
while the rail comes up slowly} 495 -60 0 0 0.2 0.2 {layer=8}
