v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -60 0 -80 {}
L 4 0 60 0 80 {}
L 4 -60 30 -50 40 {}
L 4 -50 40 -60 50 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=inm dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=clk dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=dout dir=out}
B 5 77.5 17.5 82.5 22.5 {name=doutb dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {+} -55 -30 0 0 0.25 0.25 {}
T {-} -55 10 0 0 0.25 0.25 {}
T {inp} -78 -35 0 0 0.15 0.15 {}
T {inm} -78 5 0 0 0.15 0.15 {}
T {clk} -78 43 0 0 0.15 0.15 {}
T {dout} 62 -35 0 0 0.15 0.15 {}
T {doutb} 62 5 0 0 0.15 0.15 {}
T {vdd} 5 -78 0 0 0.15 0.15 {}
T {vss} 5 65 0 0 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 25 -55 0 0 0.2 0.2 {}
