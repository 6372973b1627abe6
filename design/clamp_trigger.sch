v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
clamp_trigger.sch   RC trigger of the rail clamp
================================================================} -240 -560 0 0 0.3 0.3 {}
C {iopin.sym} -240 -400 0 1 {name=p_vdd lab=VDD}
C {iopin.sym} -240 0 0 1 {name=p_vss lab=VSS}
C {opin.sym} 300 -200 0 0 {name=p_trig lab=TRIG}
N -240 -400 0 -400 {lab=VDD}
N -240 0 0 0 {lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 -290 0 0 {name=R1
w=0.5u
l=34u
b=0
m=1
model=rhigh
body=VSS
spiceprefix=X}
N 0 -400 0 -320 {lab=VDD}
N 0 -260 0 -130 {lab=TRIG}
N 0 -200 300 -200 {lab=TRIG}
T {100 kOhm, tau near 0.2 us with C1} 120 -320 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=C1
w=36.5u
l=36.5u
m=1
model=cap_cmim
spiceprefix=X}
N 0 -70 0 0 {lab=VSS}
T {2 pF} 120 -120 0 0 0.2 0.2 {layer=8}
