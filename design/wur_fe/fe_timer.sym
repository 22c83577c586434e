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
L 4 100 0 100 280 {}
L 4 100 280 0 280 {}
L 4 0 280 0 0 {}
L 4 100 60 120 60 {}
L 4 100 80 120 80 {}
L 4 100 100 120 100 {}
L 4 100 120 120 120 {}
L 4 100 140 120 140 {}
L 4 100 160 120 160 {}
L 4 100 180 120 180 {}
L 4 100 200 120 200 {}
L 4 20 -20 20 0 {}
L 4 40 -20 40 0 {}
L 4 60 -20 60 0 {}
L 4 20 280 20 300 {}
B 5 117.5 57.5 122.5 62.5 {name=hold1 dir=out}
B 5 117.5 77.5 122.5 82.5 {name=hold2 dir=out}
B 5 117.5 97.5 122.5 102.5 {name=hold3 dir=out}
B 5 117.5 117.5 122.5 122.5 {name=hold4 dir=out}
B 5 117.5 137.5 122.5 142.5 {name=release1 dir=out}
B 5 117.5 157.5 122.5 162.5 {name=release2 dir=out}
B 5 117.5 177.5 122.5 182.5 {name=release3 dir=out}
B 5 117.5 197.5 122.5 202.5 {name=release4 dir=out}
B 5 17.5 -22.5 22.5 -17.5 {name=vdd dir=inout}
B 5 37.5 -22.5 42.5 -17.5 {name=vp dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=vn dir=inout}
B 5 17.5 297.5 22.5 302.5 {name=vss dir=inout}
T {hold1} 95 54 0 1 0.2 0.2 {}
T {hold2} 95 74 0 1 0.2 0.2 {}
T {hold3} 95 94 0 1 0.2 0.2 {}
T {hold4} 95 114 0 1 0.2 0.2 {}
T {release1} 95 134 0 1 0.2 0.2 {}
T {release2} 95 154 0 1 0.2 0.2 {}
T {release3} 95 174 0 1 0.2 0.2 {}
T {release4} 95 194 0 1 0.2 0.2 {}
T {vdd} 26 5 1 0 0.2 0.2 {}
T {vp} 46 5 1 0 0.2 0.2 {}
T {vn} 66 5 1 0 0.2 0.2 {}
T {vss} 26 275 1 1 0.2 0.2 {}
T {fe_timer} 50 212 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {}
