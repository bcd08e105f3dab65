v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -10 130 -10 {}
L 4 -130 110 130 110 {}
L 4 -130 -10 -130 110 {}
L 4 130 -10 130 110 {}
T {@symname} -60 55 0 0 0.3 0.3 {}
T {@name} 135 -30 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=vdd dir=inout}
L 4 -150 10 -130 10 {}
T {vdd} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=vss dir=inout}
L 4 -150 30 -130 30 {}
T {vss} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=bias_en dir=in}
L 4 -150 50 -130 50 {}
T {bias_en} -125 46 0 0 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=ib_int1 dir=out}
L 4 130 10 150 10 {}
T {ib_int1} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=ib_int2 dir=out}
L 4 130 30 150 30 {}
T {ib_int2} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=ib_dac1 dir=out}
L 4 130 50 150 50 {}
T {ib_dac1} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=ib_dac2 dir=out}
L 4 130 70 150 70 {}
T {ib_dac2} 125 66 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=ib_comp dir=out}
L 4 130 90 150 90 {}
T {ib_comp} 125 86 0 1 0.2 0.2 {}
