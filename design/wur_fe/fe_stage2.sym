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
L 4 120 80 140 80 {}
L 4 20 -20 20 0 {}
L 4 40 -20 40 0 {}
L 4 20 160 20 180 {}
B 5 -22.5 57.5 -17.5 62.5 {name=bb1 dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=pos dir=in}
B 5 137.5 57.5 142.5 62.5 {name=inn2 dir=out}
B 5 137.5 77.5 142.5 82.5 {name=bb2 dir=out}
B 5 17.5 -22.5 22.5 -17.5 {name=vdd dir=inout}
B 5 37.5 -22.5 42.5 -17.5 {name=vp dir=inout}
B 5 17.5 177.5 22.5 182.5 {name=vss dir=inout}
T {bb1} 5 54 0 0 0.2 0.2 {}
T {pos} 5 74 0 0 0.2 0.2 {}
T {inn2} 115 54 0 1 0.2 0.2 {}
T {bb2} 115 74 0 1 0.2 0.2 {}
T {vdd} 26 5 1 0 0.2 0.2 {}
T {vp} 46 5 1 0 0.2 0.2 {}
T {vss} 26 155 1 1 0.2 0.2 {}
T {fe_stage2} 60 92 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {}
