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
L 4 80 0 80 140 {}
L 4 80 140 0 140 {}
L 4 0 140 0 0 {}
L 4 -20 60 0 60 {}
L 4 80 60 100 60 {}
L 4 20 -20 20 0 {}
L 4 20 140 20 160 {}
B 5 -22.5 57.5 -17.5 62.5 {name=rf dir=in}
B 5 97.5 57.5 102.5 62.5 {name=dout dir=out}
B 5 17.5 -22.5 22.5 -17.5 {name=vdd dir=inout}
B 5 17.5 157.5 22.5 162.5 {name=vss dir=inout}
T {rf} 5 54 0 0 0.2 0.2 {}
T {dout} 75 54 0 1 0.2 0.2 {}
T {vdd} 26 5 1 0 0.2 0.2 {}
T {vss} 26 135 1 1 0.2 0.2 {}
T {wur_fe} 40 72 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {}
