v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 60 -60 60 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -100 {}
L 4 0 80 0 100 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=ib1 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ib2 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=ib3 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=ifs dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=vmid dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {ib1} -55 -67 0 0 0.15 0.15 {}
T {ib2} -55 -27 0 0 0.15 0.15 {}
T {ib3} -55 13 0 0 0.15 0.15 {}
T {ifs} -55 53 0 0 0.15 0.15 {}
T {vmid} 25 -7 0 0 0.15 0.15 {}
T {vdd} 5 -78 0 0 0.15 0.15 {}
T {vss} 5 65 0 0 0.15 0.15 {}
T {@symname} -20 -40 0 0 0.2 0.2 {}
T {@name} 25 -95 0 0 0.2 0.2 {}
