v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 0 100 0 {}
L 4 100 0 100 180 {}
L 4 100 180 0 180 {}
L 4 0 180 0 0 {}
L 4 100 60 120 60 {}
L 4 100 80 120 80 {}
L 4 100 100 120 100 {}
L 4 20 -20 20 0 {}
L 4 20 180 20 200 {}
B 5 117.5 57.5 122.5 62.5 {name=vp dir=out}
B 5 117.5 77.5 122.5 82.5 {name=vn dir=out}
B 5 117.5 97.5 122.5 102.5 {name=hold dir=out}
B 5 17.5 -22.5 22.5 -17.5 {name=vdd dir=inout}
B 5 17.5 197.5 22.5 202.5 {name=vss dir=inout}
T {vp} 95 54 0 1 0.2 0.2 {}
T {vn} 95 74 0 1 0.2 0.2 {}
T {hold} 95 94 0 1 0.2 0.2 {}
T {vdd} 26 5 1 0 0.2 0.2 {}
T {vss} 26 175 1 1 0.2 0.2 {}
T {fe_bias} 50 112 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {}
