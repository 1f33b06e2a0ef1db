v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 120 -20 100 -20 {}
L 4 120 20 100 20 {}
L 4 0 -120 0 -100 {}
L 4 0 120 0 100 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=INP dir=in sim_pinnumber=1}
B 5 -122.5 -2.5 -117.5 2.5 {name=INN dir=in sim_pinnumber=2}
B 5 -122.5 37.5 -117.5 42.5 {name=CLK dir=in sim_pinnumber=3}
B 5 117.5 -22.5 122.5 -17.5 {name=OUTP dir=out sim_pinnumber=4}
B 5 117.5 17.5 122.5 22.5 {name=OUTN dir=out sim_pinnumber=5}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDDD dir=inout sim_pinnumber=6}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout sim_pinnumber=7}
T {INP} -95 -46 0 0 0.2 0.2 {}
T {INN} -95 -6 0 0 0.2 0.2 {}
T {CLK} -95 34 0 0 0.2 0.2 {}
T {OUTP} 95 -26 0 1 0.2 0.2 {}
T {OUTN} 95 14 0 1 0.2 0.2 {}
T {VDDD} -15 -95 0 0 0.2 0.2 {}
T {VSS} -15 78 0 0 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} 105 -125 0 0 0.2 0.2 {}
