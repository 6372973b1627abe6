v {xschem version=3.4.7 file_version=1.2
* ================================================================
* pad_steer.sym   gate-tied steering transistors at the pad
* ================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=PAD dir=inout sim_pinnumber=1}
L 4 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout sim_pinnumber=2}
L 4 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout sim_pinnumber=3}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=NWELL dir=inout sim_pinnumber=4}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=PWELL dir=inout sim_pinnumber=5}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=PSOURCE dir=inout sim_pinnumber=6}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=NSOURCE dir=inout sim_pinnumber=7}
T {PAD} -75 -6 0 0 0.2 0.2 {}
T {NWELL} 40 -46 0 0 0.15 0.15 {}
T {PWELL} 40 -26 0 0 0.15 0.15 {}
T {PSOURCE} 28 14 0 0 0.15 0.15 {}
T {NSOURCE} 28 34 0 0 0.15 0.15 {}
T {VDD} -10 -55 0 0 0.2 0.2 {}
T {VSS} -10 43 0 0 0.2 0.2 {}
T {@symname} -80 -100 0 0 0.25 0.25 {}
T {@name} 60 -100 0 0 0.25 0.25 {}
