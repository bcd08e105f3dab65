v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -10 130 -10 {}
L 4 -130 170 130 170 {}
L 4 -130 -10 -130 170 {}
L 4 130 -10 130 170 {}
T {@symname} -60 70 0 0 0.3 0.3 {}
T {@name} 135 -30 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=vdd dir=inout}
L 4 -150 10 -130 10 {}
T {vdd} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=vss dir=inout}
L 4 -150 30 -130 30 {}
T {vss} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=clk dir=in}
L 4 -150 50 -130 50 {}
T {clk} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=pd dir=in}
L 4 -150 70 -130 70 {}
T {pd} -125 66 0 0 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=p1 dir=out}
L 4 130 10 150 10 {}
T {p1} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=p1b dir=out}
L 4 130 30 150 30 {}
T {p1b} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=p2 dir=out}
L 4 130 50 150 50 {}
T {p2} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=p2b dir=out}
L 4 130 70 150 70 {}
T {p2b} 125 66 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=p1d dir=out}
L 4 130 90 150 90 {}
T {p1d} 125 86 0 1 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=p1db dir=out}
L 4 130 110 150 110 {}
T {p1db} 125 106 0 1 0.2 0.2 {}
B 5 147.5 127.5 152.5 132.5 {name=p2d dir=out}
L 4 130 130 150 130 {}
T {p2d} 125 126 0 1 0.2 0.2 {}
B 5 147.5 147.5 152.5 152.5 {name=p2db dir=out}
L 4 130 150 150 150 {}
T {p2db} 125 146 0 1 0.2 0.2 {}
