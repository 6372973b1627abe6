v {xschem version=3.4.7 file_version=1.2
* ================================================================
* pad_secondary.sym   isolation resistor and secondary clamp NMOS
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
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=PAD dir=inout sim_pinnumber=1}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=CORE dir=inout sim_pinnumber=2}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=GATE dir=in sim_pinnumber=3}
L 4 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout sim_pinnumber=5}
T {PAD} -75 -26 0 0 0.2 0.2 {}
T {CORE} 75 -26 0 1 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=TRIG dir=in sim_pinnumber=4}
T {GATE} -75 14 0 0 0.2 0.2 {}
T {TRIG} -75 34 0 0 0.2 0.2 {}
T {VSS} -10 43 0 0 0.2 0.2 {}
T {@symname} -80 -100 0 0 0.25 0.25 {}
T {@name} 60 -100 0 0 0.25 0.25 {}
