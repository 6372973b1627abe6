v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
pad_steer.sch   stacked steering transistors at the pad
================================================================} -440 -960 0 0 0.3 0.3 {}
C {iopin.sym} -400 -860 0 1 {name=p_pad lab=PAD}
C {iopin.sym} -400 -820 0 1 {name=p_vdd lab=VDD}
C {iopin.sym} -400 -780 0 1 {name=p_vss lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=MPS
w=0.3u
l=1.0u
ng=1
m=60
model=sg13_lv_pmos
spiceprefix=X
ad=0.0225p
pd=0.3u
as=0.3p
ps=2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"}
C {lab_pin.sym} 20 -670 0 1 {name=l1 sig_type=std_logic lab=pmos_mid}
C {lab_pin.sym} -20 -700 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -730 0 1 {name=l3 sig_type=std_logic lab=nwell}
C {lab_pin.sym} 20 -700 0 1 {name=l4 sig_type=std_logic lab=nwell}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -540 0 0 {name=MPP
w=0.3u
l=0.4u
ng=1
m=60
model=sg13_lv_pmos
spiceprefix=X
ad=0.06875p
pd=0.28125u
as=0.0225p
ps=0.3u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"}
C {lab_pin.sym} 20 -510 0 1 {name=l5 sig_type=std_logic lab=PAD}
C {lab_pin.sym} -20 -540 0 0 {name=l6 sig_type=std_logic lab=follow}
C {lab_pin.sym} 20 -570 0 1 {name=l7 sig_type=std_logic lab=pmos_mid}
C {lab_pin.sym} 20 -540 0 1 {name=l8 sig_type=std_logic lab=nwell}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -620 0 0 {name=MPJ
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
C {lab_pin.sym} 820 -590 0 1 {name=l9 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 780 -620 0 0 {name=l10 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 820 -650 0 1 {name=l11 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 820 -620 0 1 {name=l12 sig_type=std_logic lab=nwell}
C {res.sym} 1000 -620 0 0 {name=RPS
value=9.3
footprint=1206
device=resistor
m=60}
C {lab_pin.sym} 1000 -650 0 1 {name=l13 sig_type=std_logic lab=nwell}
C {lab_pin.sym} 1000 -590 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 0 -240 0 0 {name=RF
w=1u
l=38u
b=0
m=1
model=rppd
body=VSS
spiceprefix=X}
C {lab_pin.sym} 0 -270 0 1 {name=l15 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 0 -210 0 1 {name=l16 sig_type=std_logic lab=follow}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -240 0 0 {name=MFC
w=0.15u
l=0.13u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
ad=1p
pd=4u
as=1e-18
ps=1n
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"}
C {lab_pin.sym} 820 -270 0 1 {name=l17 sig_type=std_logic lab=follow}
C {lab_pin.sym} 780 -240 0 0 {name=l18 sig_type=std_logic lab=follow}
C {lab_pin.sym} 820 -210 0 1 {name=l19 sig_type=std_logic lab=follow}
C {lab_pin.sym} 820 -240 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MNU
w=0.15u
l=0.5u
ng=1
m=24
model=sg13_lv_nmos
spiceprefix=X
ad=0.1377p
pd=0.37125u
as=0.0225p
ps=0.3u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"}
C {lab_pin.sym} 20 -90 0 1 {name=l21 sig_type=std_logic lab=PAD}
C {lab_pin.sym} -20 -60 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=l23 sig_type=std_logic lab=nmos_upper}
C {lab_pin.sym} 20 -60 0 1 {name=l24 sig_type=std_logic lab=pwell}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNM
w=0.15u
l=0.15u
ng=1
m=24
model=sg13_lv_nmos
spiceprefix=X
ad=0.0225p
pd=0.3u
as=0.0225p
ps=0.3u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"}
C {lab_pin.sym} 20 70 0 1 {name=l25 sig_type=std_logic lab=nmos_upper}
C {lab_pin.sym} -20 100 0 0 {name=l26 sig_type=std_logic lab=vdd_slow}
C {lab_pin.sym} 20 130 0 1 {name=l27 sig_type=std_logic lab=nmos_lower}
C {lab_pin.sym} 20 100 0 1 {name=l28 sig_type=std_logic lab=pwell}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNL
w=0.15u
l=0.15u
ng=1
m=24
model=sg13_lv_nmos
spiceprefix=X
ad=0.0225p
pd=0.3u
as=0.3p
ps=2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"}
C {lab_pin.sym} 20 230 0 1 {name=l29 sig_type=std_logic lab=nmos_lower}
C {lab_pin.sym} -20 260 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 290 0 1 {name=l31 sig_type=std_logic lab=pwell}
C {lab_pin.sym} 20 260 0 1 {name=l32 sig_type=std_logic lab=pwell}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MNJ
w=0.15u
l=0.13u
ng=1
m=360
model=sg13_lv_nmos
spiceprefix=X
ad=0.1377p
pd=0.37125u
as=1e-18
ps=1n
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"}
C {lab_pin.sym} 820 70 0 1 {name=l33 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 780 100 0 0 {name=l34 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 820 130 0 1 {name=l35 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 820 100 0 1 {name=l36 sig_type=std_logic lab=pwell}
C {res.sym} 1000 100 0 0 {name=RNS
value=4.92
footprint=1206
device=resistor
m=24}
C {lab_pin.sym} 1000 70 0 1 {name=l37 sig_type=std_logic lab=pwell}
C {lab_pin.sym} 1000 130 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 520 0 0 {name=RVS
w=0.5u
l=18u
b=0
m=1
model=rhigh
body=VSS
spiceprefix=X}
C {lab_pin.sym} 0 490 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 550 0 1 {name=l40 sig_type=std_logic lab=vdd_slow}
C {sg13g2_pr/cap_cmim.sym} 800 520 0 0 {name=CVS
w=8.2u
l=8.2u
m=1
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 800 490 0 1 {name=l41 sig_type=std_logic lab=vdd_slow}
C {lab_pin.sym} 800 550 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {two-high PMOS units to VDD} -40 -820 0 0 0.3 0.3 {}
T {MPS, 60 units of 0.3 um by 1.0 um, gate on VDD, off in operation.
The longer channel halves the PMOS leakage of the 0.4 um first cut.} 80 -760 0 0 0.2 0.2 {layer=8}
T {MPP, 60 units of 0.3 um by 0.4 um on PAD, gate on follow. Off while
a positive zap lifts follow with PAD. In a negative zap follow stops at
the MFC junction and MPP pulls pmos_mid to about 0.5 V below VSS, so
MPS and MPP share the rail-to-pad voltage of a powered domain.
drain 0.72 um by 1.53 um per unit (1.1 um2, 4.5 um), 2 x 4 contacts
and 2 x 4 Via1, n+ well tap ring of 12 contacts and 12 Via1,
pmos_mid shared between MPP and MPS and not contacted} 80 -480 0 0 0.2 0.2 {layer=8}
T {pad follower} -40 -320 0 0 0.3 0.3 {}
T {RF, rppd 1 um by 38 um, about 10 kOhm. With the MPP gates it
follows PAD within 0.3 ns and limits the MFC current to 0.1 mA.} 80 -270 0 0 0.2 0.2 {layer=8}
T {MFC, four n+ diffusions of 1 um by 1 um in the p-well, tapped to VSS.
Terminals all on follow, so only the drain junction acts.} 880 -200 0 0 0.2 0.2 {layer=8}
T {three-high NMOS units to VSS} -40 -180 0 0 0.3 0.3 {}
T {MNU, 24 units of 0.15 um by 0.5 um, gate on VDD, drain on PAD
drain 1.44 um by 1.53 um per unit (2.2 um2, 5.94 um), 4 x 4 contacts
and 4 x 4 Via1, p+ tap ring of 24 contacts and 24 Via1.
24 units rather than 20 keep the powered negative pad above
-1.48 V, where VDD to PAD across the MNU oxide passes 2.8 V.} 80 -40 0 0 0.2 0.2 {layer=8}
T {MNM, 0.15 um by 0.15 um, gate on vdd_slow. It holds nmos_lower
near the pre-zap rail while a charged rail overshoots, so no
unit carries the whole pad.} 80 120 0 0 0.2 0.2 {layer=8}
T {MNL, 0.15 um by 0.15 um, gate on VSS, off in operation.
Middle diffusions shared and not contacted.} 80 280 0 0 0.2 0.2 {layer=8}
T {RVS, rhigh 0.5 um by 18 um, about 55 kOhm, with CVS, cap_cmim
8.2 um by 8.2 um, 0.1 pF: vdd_slow lags VDD by about 6 ns} -40 580 0 0 0.2 0.2 {layer=8}
T {Each unit's drain junction is netlisted as 16 slices: one on MPP or MNU
and 15 on MPJ or MNJ. The kit's junction model turns linear above
1.5 mA per instance, so fewer slices make the pad read high. MPJ and
MNJ have drain, gate and source all on PAD, so their channels have no
voltage across them and carry no current. Doubling the slices moves
pad_peak by less than 20 mV (tests/test_slices.py).} 1200 -820 0 0 0.2 0.2 {layer=8}
T {series resistance per PMOS unit, 9.3 ohm, maximum values of the
SG13G2 Process Specification (Contact & Via Resistances, and
Resistances, Line Width Deltas, Temperature Coefficients)
  drain contacts    8 x 22 ohm in parallel     2.75
  drain Via1        8 x 20 ohm in parallel     2.50
  tap contacts     12 x 22 ohm in parallel     1.83
  tap Via1         12 x 20 ohm in parallel     1.67
  Metal1 straps     2 x 0.5 sq x 0.135 ohm     0.14
  Metal2 fingers    2 x 2 sq x 0.103 ohm       0.41
  total                                        9.30} 1200 -600 0 0 0.2 0.2 {layer=8}
T {series resistance per NMOS unit, 4.92 ohm, same sources
  drain contacts   16 x 22 ohm in parallel     1.38
  drain Via1       16 x 20 ohm in parallel     1.25
  tap contacts     24 x 22 ohm in parallel     0.92
  tap Via1         24 x 20 ohm in parallel     0.83
  Metal1 straps     2 x 0.5 sq x 0.135 ohm     0.14
  Metal2 fingers    2 x 2 sq x 0.103 ohm       0.41
  total                                        4.92
The NMOS unit carries the whole negative zap, and its drop sets
how far the pad falls below VSS while VDD is up.} 1200 -340 0 0 0.2 0.2 {layer=8}
T {The specification lists no sheet resistance of silicided Activ or of
the wells. Those terms must fit in the margin to the largest tolerable
value (design note "Steering series resistance"). The resistors sit on
the rail side so that the drains stay on PAD, and they carry both
junction and channel current. m is the unit count, since the units are
identical and their resistors are in parallel.} 1200 -40 0 0 0.2 0.2 {layer=8}
