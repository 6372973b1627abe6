v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
pad_steer.sch   gate-tied steering transistors at the pad
================================================================} -440 -760 0 0 0.3 0.3 {}
C {iopin.sym} -400 -560 0 1 {name=p_pad lab=PAD}
C {iopin.sym} -400 -520 0 1 {name=p_vdd lab=VDD}
C {iopin.sym} -400 -480 0 1 {name=p_vss lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -360 0 0 {name=MPS
w=0.3u
l=0.4u
ng=1
m=60
model=sg13_lv_pmos
spiceprefix=X
ad=0.06875p
pd=0.28125u
as=0.3p
ps=2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=PAD}
C {lab_pin.sym} -20 -360 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -390 0 1 {name=l3 sig_type=std_logic lab=nwell}
C {lab_pin.sym} 20 -360 0 1 {name=l4 sig_type=std_logic lab=nwell}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -360 0 0 {name=MPJ
w=0.15u
l=0.13u
ng=1
m=900
model=sg13_lv_pmos
spiceprefix=X
ad=0.06875p
pd=0.28125u
as=1e-18
ps=1n
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"}
C {lab_pin.sym} 340 -330 0 1 {name=l5 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 300 -360 0 0 {name=l6 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 340 -390 0 1 {name=l7 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 340 -360 0 1 {name=l8 sig_type=std_logic lab=nwell}
C {res.sym} 700 -360 0 0 {name=RPS
value=9.3
footprint=1206
device=resistor
m=60}
C {lab_pin.sym} 700 -390 0 1 {name=l9 sig_type=std_logic lab=nwell}
C {lab_pin.sym} 700 -330 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MNU
w=0.15u
l=0.5u
ng=1
m=20
model=sg13_lv_nmos
spiceprefix=X
ad=0.06875p
pd=0.28125u
as=0.0225p
ps=0.3u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"}
C {lab_pin.sym} 20 -90 0 1 {name=l11 sig_type=std_logic lab=PAD}
C {lab_pin.sym} -20 -60 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=l13 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 -60 0 1 {name=l14 sig_type=std_logic lab=pwell}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNL
w=0.15u
l=0.15u
ng=1
m=20
model=sg13_lv_nmos
spiceprefix=X
ad=0.0225p
pd=0.3u
as=0.3p
ps=2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"}
C {lab_pin.sym} 20 70 0 1 {name=l15 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 100 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l17 sig_type=std_logic lab=pwell}
C {lab_pin.sym} 20 100 0 1 {name=l18 sig_type=std_logic lab=pwell}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -60 0 0 {name=MNJ
w=0.15u
l=0.13u
ng=1
m=300
model=sg13_lv_nmos
spiceprefix=X
ad=0.06875p
pd=0.28125u
as=1e-18
ps=1n
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"}
C {lab_pin.sym} 340 -90 0 1 {name=l19 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 300 -60 0 0 {name=l20 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 340 -30 0 1 {name=l21 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 340 -60 0 1 {name=l22 sig_type=std_logic lab=pwell}
C {res.sym} 700 -60 0 0 {name=RNS
value=9.3
footprint=1206
device=resistor
m=20}
C {lab_pin.sym} 700 -90 0 1 {name=l23 sig_type=std_logic lab=pwell}
C {lab_pin.sym} 700 -30 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {PMOS units to VDD} -40 -480 0 0 0.3 0.3 {}
T {60 units of 0.3 um by 0.4 um, about 0.2 nA each at ff and 85 C
drain 0.72 um by 1.53 um per unit (1.1 um2, 4.5 um), 2 x 4 contacts
and 2 x 4 Via1, n+ well tap ring of 12 contacts and 12 Via1} -40 -280 0 0 0.2 0.2 {layer=8}
T {two-high NMOS units to VSS} -40 -180 0 0 0.3 0.3 {}
T {20 units, upper 0.15 um by 0.5 um with its gate on VDD, lower
0.15 um by 0.15 um with its gate on VSS, middle diffusion shared and
not contacted, drain as for the PMOS, p+ tap ring as for the n+ ring} -40 160 0 0 0.2 0.2 {layer=8}
T {Each unit's drain junction is netlisted as 16 slices: one on MPS or MNU
and 15 on MPJ or MNJ. The kit's junction model turns linear above
1.5 mA per instance, so fewer slices make the pad read high. MPJ and
MNJ have drain, gate and source all on PAD, so their channels have no
voltage across them and carry no current. Doubling the slices moves
pad_peak by less than 20 mV (tests/test_slices.py).} 300 -560 0 0 0.2 0.2 {layer=8}
T {series resistance per unit, 9.3 ohm, maximum values of the SG13G2
Process Specification (Contact & Via Resistances, and Resistances,
Line Width Deltas, Temperature Coefficients)
  drain contacts    8 x 22 ohm in parallel     2.75
  drain Via1        8 x 20 ohm in parallel     2.50
  tap contacts     12 x 22 ohm in parallel     1.83
  tap Via1         12 x 20 ohm in parallel     1.67
  Metal1 straps     2 x 0.5 sq x 0.135 ohm     0.14
  Metal2 fingers    2 x 2 sq x 0.103 ohm       0.41
  total                                        9.30
The specification lists no sheet resistance of silicided Activ or of
the wells. Those terms must fit in the margin to the largest tolerable
value (doc/notes/steering-series-resistance.md). The resistor sits on
the rail side so that the drains stay on PAD, and it carries both
junction and channel current. m is the unit count, since the units are
identical and their resistors are in parallel.} 780 -560 0 0 0.2 0.2 {layer=8}
