v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 0 80 0 {}
L 4 80 0 80 160 {}
L 4 80 160 0 160 {}
L 4 0 160 0 0 {}
L 4 -20 60 0 60 {}
L 4 -20 80 0 80 {}
L 4 80 60 100 60 {}
L 4 20 -20 20 0 {}
L 4 20 160 20 180 {}
B 5 -22.5 57.5 -17.5 62.5 {name=a dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=pot dir=in}
B 5 97.5 57.5 102.5 62.5 {name=b dir=out}
B 5 17.5 -22.5 22.5 -17.5 {name=vnn dir=inout}
B 5 17.5 177.5 22.5 182.5 {name=vss dir=inout}
T {a} 5 54 0 0 0.2 0.2 {}
T {pot} 5 74 0 0 0.2 0.2 {}
T {b} 75 54 0 1 0.2 0.2 {}
T {vnn} 26 5 1 0 0.2 0.2 {}
T {vss} 26 155 1 1 0.2 0.2 {}
T {fe_rf2} 40 92 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {}
