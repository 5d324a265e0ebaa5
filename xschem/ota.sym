v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 -20 -40 -20 -60 {}
L 4 20 -20 20 -60 {}
L 4 -20 40 -20 60 {}
L 4 20 20 20 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=inm dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 17.5 57.5 22.5 62.5 {name=ibias dir=in}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vdd dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=vddo dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=vss dir=inout}
T {+} -55 -30 0 0 0.25 0.25 {}
T {-} -55 10 0 0 0.25 0.25 {}
T {inp} -78 -35 0 0 0.15 0.15 {}
T {inm} -78 25 0 0 0.15 0.15 {}
T {out} 62 -15 0 0 0.15 0.15 {}
T {vdd} -35 -75 0 0 0.15 0.15 {}
T {vddo} 10 -75 0 0 0.15 0.15 {}
T {vss} -35 63 0 0 0.15 0.15 {}
T {ibias} 10 63 0 0 0.15 0.15 {}
T {@symname} -20 -10 0 0 0.2 0.2 {}
T {@name} 25 -35 0 0 0.2 0.2 {}
