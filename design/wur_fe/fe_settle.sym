v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 0 160 0 {}
L 4 160 0 160 200 {}
L 4 160 200 0 200 {}
L 4 0 200 0 0 {}
L 4 -20 60 0 60 {}
L 4 -20 80 0 80 {}
L 4 -20 100 0 100 {}
L 4 -20 120 0 120 {}
L 4 160 60 180 60 {}
L 4 160 80 180 80 {}
L 4 20 -20 20 0 {}
L 4 40 -20 40 0 {}
L 4 60 -20 60 0 {}
L 4 20 200 20 220 {}
B 5 -22.5 57.5 -17.5 62.5 {name=vref dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=vbd dir=in}
B 5 -22.5 97.5 -17.5 102.5 {name=hold1 dir=in}
B 5 -22.5 117.5 -17.5 122.5 {name=release1 dir=in}
B 5 177.5 57.5 182.5 62.5 {name=vrefbuffered dir=out}
B 5 177.5 77.5 182.5 82.5 {name=vbdbuffered dir=out}
B 5 17.5 -22.5 22.5 -17.5 {name=vdd dir=inout}
B 5 37.5 -22.5 42.5 -17.5 {name=vp dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=vn dir=inout}
B 5 17.5 217.5 22.5 222.5 {name=vss dir=inout}
T {vref} 5 54 0 0 0.2 0.2 {}
T {vbd} 5 74 0 0 0.2 0.2 {}
T {hold1} 5 94 0 0 0.2 0.2 {}
T {release1} 5 114 0 0 0.2 0.2 {}
T {vrefbuffered} 155 54 0 1 0.2 0.2 {}
T {vbdbuffered} 155 74 0 1 0.2 0.2 {}
T {vdd} 26 5 1 0 0.2 0.2 {}
T {vp} 46 5 1 0 0.2 0.2 {}
T {vn} 66 5 1 0 0.2 0.2 {}
T {vss} 26 195 1 1 0.2 0.2 {}
T {fe_settle} 80 132 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {}
