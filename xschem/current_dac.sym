v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -10 130 -10 {}
L 4 -130 190 130 190 {}
L 4 -130 -10 -130 190 {}
L 4 130 -10 130 190 {}
T {@symname} -60 95 0 0 0.3 0.3 {}
T {@name} 135 -30 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=vdd dir=inout}
L 4 -150 10 -130 10 {}
T {vdd} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=vss dir=inout}
L 4 -150 30 -130 30 {}
T {vss} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=d dir=in}
L 4 -150 50 -130 50 {}
T {d} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=db dir=in}
L 4 -150 70 -130 70 {}
T {db} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=p2d dir=in}
L 4 -150 90 -130 90 {}
T {p2d} -125 86 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=p2db dir=in}
L 4 -150 110 -130 110 {}
T {p2db} -125 106 0 0 0.2 0.2 {}
B 5 -152.5 127.5 -147.5 132.5 {name=outp dir=inout}
L 4 -150 130 -130 130 {}
T {outp} -125 126 0 0 0.2 0.2 {}
B 5 -152.5 147.5 -147.5 152.5 {name=outn dir=inout}
L 4 -150 150 -130 150 {}
T {outn} -125 146 0 0 0.2 0.2 {}
B 5 -152.5 167.5 -147.5 172.5 {name=ib dir=in}
L 4 -150 170 -130 170 {}
T {ib} -125 166 0 0 0.2 0.2 {}
