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
C {iopin.sym} -400 -740 0 1 {name=p_nwell lab=NWELL}
C {iopin.sym} -400 -700 0 1 {name=p_pwell lab=PWELL}
C {iopin.sym} -400 -660 0 1 {name=p_psource lab=PSOURCE}
C {iopin.sym} -400 -620 0 1 {name=p_nsource lab=NSOURCE}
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
C {lab_pin.sym} 20 -730 0 1 {name=l3 sig_type=std_logic lab=PSOURCE}
C {lab_pin.sym} 20 -700 0 1 {name=l4 sig_type=std_logic lab=NWELL}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -540 0 0 {name=MPP
w=0.3u
l=0.4u
ng=1
m=60
model=sg13_lv_pmos
spiceprefix=X
ad=0.9639p
pd=1.6875u
as=0.0225p
ps=0.3u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"}
C {lab_pin.sym} 20 -510 0 1 {name=l5 sig_type=std_logic lab=PAD}
C {lab_pin.sym} -20 -540 0 0 {name=l6 sig_type=std_logic lab=follow}
C {lab_pin.sym} 20 -570 0 1 {name=l7 sig_type=std_logic lab=pmos_mid}
C {lab_pin.sym} 20 -540 0 1 {name=l8 sig_type=std_logic lab=NWELL}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -620 0 0 {name=MPJ
w=0.15u
l=0.13u
ng=1
m=900
model=sg13_lv_pmos
spiceprefix=X
ad=0.9639p
pd=1.6875u
as=1e-18
ps=1n
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"}
C {lab_pin.sym} 820 -590 0 1 {name=l9 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 780 -620 0 0 {name=l10 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 820 -650 0 1 {name=l11 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 820 -620 0 1 {name=l12 sig_type=std_logic lab=NWELL}
C {sg13g2_pr/rppd.sym} 0 -240 0 0 {name=RF
w=1u
l=114u
b=0
m=1
model=rppd
body=PWELL
spiceprefix=X}
C {lab_pin.sym} 0 -270 0 1 {name=l15 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 0 -210 0 1 {name=l16 sig_type=std_logic lab=follow}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -700 0 0 {name=MFU
w=0.6u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.09p
pd=0.9u
as=0.09p
ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"}
C {lab_pin.sym} 3220 -730 0 1 {name=l17 sig_type=std_logic lab=follow}
C {lab_pin.sym} 3180 -700 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 -670 0 1 {name=l19 sig_type=std_logic lab=follow_upper}
C {lab_pin.sym} 3220 -700 0 1 {name=l20 sig_type=std_logic lab=PWELL}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -540 0 0 {name=MFM
w=0.6u
l=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.09p
pd=0.9u
as=0.09p
ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"}
C {lab_pin.sym} 3220 -570 0 1 {name=l63 sig_type=std_logic lab=follow_upper}
C {lab_pin.sym} 3180 -540 0 0 {name=l64 sig_type=std_logic lab=vdd_slow}
C {lab_pin.sym} 3220 -510 0 1 {name=l65 sig_type=std_logic lab=follow_lower}
C {lab_pin.sym} 3220 -540 0 1 {name=l66 sig_type=std_logic lab=PWELL}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -380 0 0 {name=MFL
w=0.6u
l=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.09p
pd=0.9u
as=0.09p
ps=0.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"}
C {lab_pin.sym} 3220 -410 0 1 {name=l67 sig_type=std_logic lab=follow_lower}
C {lab_pin.sym} 3180 -380 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 -350 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 -380 0 1 {name=l70 sig_type=std_logic lab=PWELL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MNU
w=0.15u
l=0.5u
ng=1
m=24
model=sg13_lv_nmos
spiceprefix=X
ad=2.2365p
pd=3.7075u
as=0.0225p
ps=0.3u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"}
C {lab_pin.sym} 20 -90 0 1 {name=l21 sig_type=std_logic lab=PAD}
C {lab_pin.sym} -20 -60 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=l23 sig_type=std_logic lab=nmos_upper}
C {lab_pin.sym} 20 -60 0 1 {name=l24 sig_type=std_logic lab=PWELL}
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
C {lab_pin.sym} 20 100 0 1 {name=l28 sig_type=std_logic lab=PWELL}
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
C {lab_pin.sym} 20 290 0 1 {name=l31 sig_type=std_logic lab=NSOURCE}
C {lab_pin.sym} 20 260 0 1 {name=l32 sig_type=std_logic lab=PWELL}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MNJ
w=0.15u
l=0.13u
ng=1
m=360
model=sg13_lv_nmos
spiceprefix=X
ad=2.2365p
pd=3.7075u
as=1e-18
ps=1n
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"}
C {lab_pin.sym} 820 70 0 1 {name=l33 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 780 100 0 0 {name=l34 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 820 130 0 1 {name=l35 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 820 100 0 1 {name=l36 sig_type=std_logic lab=PWELL}
C {sg13g2_pr/rhigh.sym} 0 520 0 0 {name=RVS
w=0.5u
l=18u
b=0
m=1
model=rhigh
body=PWELL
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
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -700 0 0 {name=MFP
w=0.3u
l=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.0225p
pd=0.3u
as=0.0225p
ps=0.3u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"}
C {lab_pin.sym} 2420 -730 0 1 {name=l47 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 2380 -700 0 0 {name=l48 sig_type=std_logic lab=follow_mid}
C {lab_pin.sym} 2420 -670 0 1 {name=l49 sig_type=std_logic lab=follow_mid}
C {lab_pin.sym} 2420 -700 0 1 {name=l50 sig_type=std_logic lab=NWELL}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -540 0 0 {name=MFQ
w=0.3u
l=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.0225p
pd=0.3u
as=0.0225p
ps=0.3u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"}
C {lab_pin.sym} 2420 -570 0 1 {name=l51 sig_type=std_logic lab=follow_mid}
C {lab_pin.sym} 2380 -540 0 0 {name=l52 sig_type=std_logic lab=follow}
C {lab_pin.sym} 2420 -510 0 1 {name=l53 sig_type=std_logic lab=follow}
C {lab_pin.sym} 2420 -540 0 1 {name=l54 sig_type=std_logic lab=NWELL}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -380 0 0 {name=MFD
w=2u
l=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.12p
pd=2.3u
as=0.12p
ps=2.3u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"}
C {lab_pin.sym} 2420 -410 0 1 {name=l55 sig_type=std_logic lab=follow}
C {lab_pin.sym} 2380 -380 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 -350 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 -380 0 1 {name=l58 sig_type=std_logic lab=NWELL}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -220 0 0 {name=MFN
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.0225p
pd=0.3u
as=0.0225p
ps=0.3u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"}
C {lab_pin.sym} 2420 -250 0 1 {name=l59 sig_type=std_logic lab=follow}
C {lab_pin.sym} 2380 -220 0 0 {name=l60 sig_type=std_logic lab=follow}
C {lab_pin.sym} 2420 -190 0 1 {name=l61 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 2420 -220 0 1 {name=l62 sig_type=std_logic lab=PWELL}
T {two-high PMOS units to VDD} -40 -820 0 0 0.3 0.3 {}
T {MPS, 60 units of 0.3 um by 1.0 um, gate on VDD, off in operation.
The longer channel halves the PMOS leakage of the 0.4 um first cut.
Its source is the port PSOURCE, so the channel current is read apart.} 80 -760 0 0 0.2 0.2 {layer=8}
T {MPP, 60 units of 0.3 um by 0.4 um on PAD, gate on follow. It conducts
in a positive zap, since the gate window holds follow about 0.6 to 0.8 V
under PAD. In a negative zap follow stops at MFL and MPP pulls pmos_mid
under VSS, so MPS and MPP share the rail-to-pad voltage of a powered domain.
drain stripe 1.26 um by 12.24 um per unit (15.42 um2, 27.0 um), the kit
diode's stripe width and 1.0 um from an n+ tap stripe on each long side,
so that the kit diode's 486 ohm um holds. Drawn with its channel neck
(15.42 um2, 27.38 um extracted), two columns of 35 contacts and of 28
Via1 to Via4 up to the PAD plate, tap stripes of 35 contacts and 56 Via1
shared with the next unit, pmos_mid strapped on Metal1.} 80 -480 0 0 0.2 0.2 {layer=8}
T {gate window of MPP} -40 -320 0 0 0.3 0.3 {}
T {RF, rppd 1 um by 114 um, about 30 kOhm, holds follow at PAD in
operation, so MPP is off. Long, so that MFD can pull follow down.} 80 -270 0 0 0.2 0.2 {layer=8}
T {MFU, MFM and MFL, 0.6 um by 0.5, 0.15 and 0.15 um, gates on VDD,
vdd_slow and VSS, a copy of the NMOS unit from follow to VSS. It stops
follow about 0.8 V under VSS in a negative zap, where a junction stopped
it at 0.9 V and put 2.2 V on MFD in a powered zap, and it shares a
positive follow over three devices as the unit shares the pad. A single
device there took 2.76 V. Off in operation.} 3280 -760 0 0 0.2 0.2 {layer=8}
T {MFP and MFQ, 0.3 um by 0.4 um each, diode-connected in series from
PAD to follow: follow stays above PAD less two thresholds, well inside
MPP's 2.8 V oxide.} 2480 -760 0 0 0.2 0.2 {layer=8}
T {MFD, 2 um by 0.3 um, gate on VDD, pulls follow down once it passes
VDD by a threshold, so MPP conducts. Its gate is at or below its source
in operation.} 2480 -420 0 0 0.2 0.2 {layer=8}
T {MFN, 0.3 um by 0.13 um, diode-connected from follow to PAD, the fast
downward path: follow stays within a threshold above a falling PAD.} 2480 -260 0 0 0.2 0.2 {layer=8}
T {three-high NMOS units to VSS} -40 -180 0 0 0.3 0.3 {}
T {MNU, 24 units of 0.15 um by 0.5 um, gate on VDD, drain on PAD.
drain stripe 1.26 um by 28.4 um per unit (35.78 um2, 59.32 um), the kit
diode's stripe width and 1.0 um from a p+ tap stripe on each long side,
so that the kit diode's 339 ohm um holds. Drawn with its channel neck
(35.78 um2, 59.76 um extracted), two columns of 83 contacts and of 68
Via1 to Via4 up to the PAD plate, tap stripes of 86 contacts and 142
Via1 shared with the next unit. The perimeter keeps the
powered negative pad above -1.48 V, where VDD to PAD across the MNU
oxide passes 2.8 V.} 80 -40 0 0 0.2 0.2 {layer=8}
T {MNM, 0.15 um by 0.15 um, gate on vdd_slow. It holds nmos_lower
near the pre-zap rail while a charged rail overshoots, so no
unit carries the whole pad.} 80 120 0 0 0.2 0.2 {layer=8}
T {MNL, 0.15 um by 0.15 um, gate on VSS, off in operation. Its source
is the port NSOURCE. Middle diffusions strapped across the units.} 80 280 0 0 0.2 0.2 {layer=8}
T {RVS, rhigh 0.5 um by 18 um, about 55 kOhm, with CVS, cap_cmim
8.2 um by 8.2 um, 0.1 pF: vdd_slow lags VDD by about 6 ns} -40 580 0 0 0.2 0.2 {layer=8}
T {Each unit's drain junction is netlisted as 16 slices: one on MPP or MNU
and 15 on MPJ or MNJ. The kit's junction model turns linear above
1.5 mA per instance, so fewer slices make the pad read high. MPJ and
MNJ have drain, gate and source all on PAD, so their channels have no
voltage across them and carry no current. Doubling the slices moves
pad_peak by less than 20 mV (tests/test_slices.py). More slices add
gate-edge junction leakage and gate capacitance of the slice instances
that the drawn unit does not have.} 1200 -820 0 0 0.2 0.2 {layer=8}
T {Rail-side nets as ports: NWELL is the PMOS units' n-well with its N+
ring, PWELL the substrate under the NMOS units with its P+ ring,
PSOURCE and NSOURCE the sources of MPS and MNL. ain_esd.spice joins
them to VDD and VSS through each unit's series resistance (junction,
contacts, vias and metal), which a capacitance-only extraction does
not see, so the drawn leaf holds no ideal resistor. The benches read
the junction and channel currents from those resistors. The kit
resistors' bodies are on PWELL, the substrate that they sit on.} 1200 -600 0 0 0.2 0.2 {layer=8}
