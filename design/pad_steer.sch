v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
pad_steer.sch   gate-tied steering transistors at the pad
================================================================} -240 -620 0 0 0.3 0.3 {}
C {iopin.sym} 300 -200 0 0 {name=p_pad lab=PAD}
C {iopin.sym} -240 -460 0 1 {name=p_vdd lab=VDD}
C {iopin.sym} -240 60 0 1 {name=p_vss lab=VSS}
N -240 -460 20 -460 {lab=VDD}
N -240 60 20 60 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPS
w=0.8u
l=0.4u
ng=1
m=20
model=sg13_lv_pmos
spiceprefix=X
ad=1.1p
pd=4.5u
as=0.3p
ps=2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"}
N 20 -460 20 -330 {lab=VDD}
N 20 -300 20 -330 {lab=VDD}
N -20 -300 -80 -300 {lab=VDD}
N -80 -300 -80 -460 {lab=VDD}
T {20 units, 16 um of channel, 7 nA at ff and 85 C
90 um of drain perimeter for 1.33 A} 110 -325 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MNS
w=0.15u
l=0.15u
ng=1
m=20
model=sg13_lv_nmos
spiceprefix=X
ad=1.1p
pd=4.5u
as=0.3p
ps=2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"}
N 20 -100 20 -70 {lab=VSS}
N 20 -70 20 60 {lab=VSS}
N -20 -100 -80 -100 {lab=VSS}
N -80 -100 -80 60 {lab=VSS}
T {20 units, 3 um of channel, 11 nA at ff and 85 C
non-minimum length facing the pad
90 um of drain perimeter for 1.33 A} 110 -125 0 0 0.2 0.2 {layer=8}
N 20 -270 20 -130 {lab=PAD}
N 20 -200 300 -200 {lab=PAD}
T {The drain junctions are sized apart from the channels. The format attribute of MPS and MNS
adds ad, pd, as and ps, which the kit symbol drops. The model takes them only when as > 0.
Each device is 20 units with a drain of its own, netlisted as m=20, because the kit's junction
model turns linear above 1.5 mA per instance.} -240 140 0 0 0.25 0.25 {}
