v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -10 130 -10 {}
L 4 -130 250 130 250 {}
L 4 -130 -10 -130 250 {}
L 4 130 -10 130 250 {}
T {@symname} -60 115 0 0 0.3 0.3 {}
T {@name} 135 -30 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=vdd dir=inout}
L 4 -150 10 -130 10 {}
T {vdd} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=vss dir=inout}
L 4 -150 30 -130 30 {}
T {vss} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=inp dir=in}
L 4 -150 50 -130 50 {}
T {inp} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=inn dir=in}
L 4 -150 70 -130 70 {}
T {inn} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=p1 dir=in}
L 4 -150 90 -130 90 {}
T {p1} -125 86 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=p1b dir=in}
L 4 -150 110 -130 110 {}
T {p1b} -125 106 0 0 0.2 0.2 {}
B 5 -152.5 127.5 -147.5 132.5 {name=p1d dir=in}
L 4 -150 130 -130 130 {}
T {p1d} -125 126 0 0 0.2 0.2 {}
B 5 -152.5 147.5 -147.5 152.5 {name=p1db dir=in}
L 4 -150 150 -130 150 {}
T {p1db} -125 146 0 0 0.2 0.2 {}
B 5 -152.5 167.5 -147.5 172.5 {name=p2d dir=in}
L 4 -150 170 -130 170 {}
T {p2d} -125 166 0 0 0.2 0.2 {}
B 5 -152.5 187.5 -147.5 192.5 {name=p2db dir=in}
L 4 -150 190 -130 190 {}
T {p2db} -125 186 0 0 0.2 0.2 {}
B 5 -152.5 207.5 -147.5 212.5 {name=rst dir=in}
L 4 -150 210 -130 210 {}
T {rst} -125 206 0 0 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=y dir=out}
L 4 130 10 150 10 {}
T {y} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=yb dir=out}
L 4 130 30 150 30 {}
T {yb} 125 26 0 1 0.2 0.2 {}
B 5 -152.5 227.5 -147.5 232.5 {name=ib dir=in}
L 4 -150 230 -130 230 {}
T {ib} -125 226 0 0 0.2 0.2 {}
