v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 0 120 0 {}
L 4 120 0 120 160 {}
L 4 120 160 0 160 {}
L 4 0 160 0 0 {}
L 4 -20 60 0 60 {}
L 4 -20 80 0 80 {}
L 4 120 60 140 60 {}
L 4 20 -20 20 0 {}
L 4 40 -20 40 0 {}
L 4 60 -20 60 0 {}
L 4 20 160 20 180 {}
B 5 -22.5 57.5 -17.5 62.5 {name=inp dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=inn dir=in}
B 5 137.5 57.5 142.5 62.5 {name=dout dir=out}
B 5 17.5 -22.5 22.5 -17.5 {name=vdd dir=inout}
B 5 37.5 -22.5 42.5 -17.5 {name=vp dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=vnn dir=inout}
B 5 17.5 177.5 22.5 182.5 {name=vss dir=inout}
T {inp} 5 54 0 0 0.2 0.2 {}
T {inn} 5 74 0 0 0.2 0.2 {}
T {dout} 115 54 0 1 0.2 0.2 {}
T {vdd} 26 5 1 0 0.2 0.2 {}
T {vp} 46 5 1 0 0.2 0.2 {}
T {vnn} 66 5 1 0 0.2 0.2 {}
T {vss} 26 155 1 1 0.2 0.2 {}
T {fe_slicer} 60 92 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {}
