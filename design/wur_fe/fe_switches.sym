v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 0 140 0 {}
L 4 140 0 140 260 {}
L 4 140 260 0 260 {}
L 4 0 260 0 0 {}
L 4 -20 60 0 60 {}
L 4 -20 80 0 80 {}
L 4 -20 100 0 100 {}
L 4 -20 120 0 120 {}
L 4 -20 140 0 140 {}
L 4 -20 160 0 160 {}
L 4 -20 180 0 180 {}
L 4 140 60 160 60 {}
L 4 140 80 160 80 {}
L 4 140 100 160 100 {}
L 4 140 120 160 120 {}
L 4 140 140 160 140 {}
L 4 140 160 160 160 {}
L 4 140 180 160 180 {}
L 4 20 -20 20 0 {}
L 4 20 260 20 280 {}
B 5 -22.5 57.5 -17.5 62.5 {name=hold1 dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=hold2 dir=in}
B 5 -22.5 97.5 -17.5 102.5 {name=hold3 dir=in}
B 5 -22.5 117.5 -17.5 122.5 {name=hold4 dir=in}
B 5 -22.5 137.5 -17.5 142.5 {name=release1 dir=in}
B 5 -22.5 157.5 -17.5 162.5 {name=vrefbuffered dir=in}
B 5 -22.5 177.5 -17.5 182.5 {name=vbdbuffered dir=in}
B 5 157.5 57.5 162.5 62.5 {name=gate dir=out}
B 5 157.5 77.5 162.5 82.5 {name=pos dir=out}
B 5 157.5 97.5 162.5 102.5 {name=inn1 dir=out}
B 5 157.5 117.5 162.5 122.5 {name=bb1 dir=out}
B 5 157.5 137.5 162.5 142.5 {name=inn2 dir=out}
B 5 157.5 157.5 162.5 162.5 {name=bb2 dir=out}
B 5 157.5 177.5 162.5 182.5 {name=vth dir=out}
B 5 17.5 -22.5 22.5 -17.5 {name=vdd dir=inout}
B 5 17.5 277.5 22.5 282.5 {name=vss dir=inout}
T {hold1} 5 54 0 0 0.2 0.2 {}
T {hold2} 5 74 0 0 0.2 0.2 {}
T {hold3} 5 94 0 0 0.2 0.2 {}
T {hold4} 5 114 0 0 0.2 0.2 {}
T {release1} 5 134 0 0 0.2 0.2 {}
T {vrefbuffered} 5 154 0 0 0.2 0.2 {}
T {vbdbuffered} 5 174 0 0 0.2 0.2 {}
T {gate} 135 54 0 1 0.2 0.2 {}
T {pos} 135 74 0 1 0.2 0.2 {}
T {inn1} 135 94 0 1 0.2 0.2 {}
T {bb1} 135 114 0 1 0.2 0.2 {}
T {inn2} 135 134 0 1 0.2 0.2 {}
T {bb2} 135 154 0 1 0.2 0.2 {}
T {vth} 135 174 0 1 0.2 0.2 {}
T {vdd} 26 5 1 0 0.2 0.2 {}
T {vss} 26 255 1 1 0.2 0.2 {}
T {fe_switches} 70 192 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {}
