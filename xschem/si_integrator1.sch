v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MIB W=6 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {W=6 L=2 nf=2: bias input diode, two 3.25 uA unit fingers} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MRP W=6 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {W=6 L=2 nf=2: 6.5 uA into the PMOS reference diode} 440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MPD W=6 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 1 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {W=6 L=1 nf=2: PMOS reference diode, two 3.25 uA unit fingers} 840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MRG W=6 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=vgg}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=ib}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {W=6 L=2 nf=2: 6.5 uA through the GGA gate diode} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MGB W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l17 lab=vgg}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=vgg}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 lab=vdd}
T {W=1 L=1 nf=1: narrow diode, drops about 0.35 V more than T_G so the drain nodes sit that far below vdd} 1640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MPP W=69 L=1 nf=23 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l21 lab=fbp}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l24 lab=vdd}
T {W=69 L=1 nf=23: T_P, 74.75 uA = 2J + I_G + CMFB 9.75 uA} 2040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=MGP W=16 L=0.5 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l25 lab=gp}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l26 lab=vgg}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l27 lab=fbp}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l28 lab=vdd}
T {W=16 L=0.5 nf=4: T_G, grounded gate, 26 uA at about 0.15 V overdrive} 2440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MSP W=24 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l29 lab=gp}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l30 lab=ib}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l32 lab=vss}
T {W=24 L=2 nf=8: I_G, 26 uA GGA load, sets gm_G for the drain-node pole} 2840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MAP W=5 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l33 lab=fbp}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 lab=gap}
C {devices/lab_pin.sym} 20 330 0 1 {name=l35 lab=xa}
C {devices/lab_pin.sym} 20 300 0 1 {name=l36 lab=vss}
T {W=5 L=2 nf=1: memory A, J = 19.5 uA at about 0.2 V overdrive} 40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=MBP W=5 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l37 lab=fbp}
C {devices/lab_pin.sym} 380 300 0 0 {name=l38 lab=gbp}
C {devices/lab_pin.sym} 420 330 0 1 {name=l39 lab=xb}
C {devices/lab_pin.sym} 420 300 0 1 {name=l40 lab=vss}
T {W=5 L=2 nf=1: memory B, J = 19.5 uA, holds -v} 440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=MWAP W=8 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 1 {name=l41 lab=gap}
C {devices/lab_pin.sym} 780 300 0 0 {name=l42 lab=p1b}
C {devices/lab_pin.sym} 820 270 0 1 {name=l43 lab=gp}
C {devices/lab_pin.sym} 820 300 0 1 {name=l44 lab=vdd}
T {W=8 L=0.35 nf=2: sampling switch A on p1, below 1 kOhm at ss -40 C 1.62 V} 840 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MWBP W=8 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l45 lab=gbp}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l46 lab=p2b}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l47 lab=gp}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l48 lab=vdd}
T {W=8 L=0.35 nf=2: sampling switch B on p2} 1240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=CAP model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 270 0 1 {name=l49 lab=gap}
C {devices/lab_pin.sym} 1600 330 0 1 {name=l50 lab=vss}
T {44x44 MIM, about 3.9 pF: memory capacitor for the noise budget} 1640 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 300 0 0 {name=CBP model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 270 0 1 {name=l51 lab=gbp}
C {devices/lab_pin.sym} 2000 330 0 1 {name=l52 lab=vss}
T {44x44 MIM, about 3.9 pF: memory capacitor} 2040 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 300 0 0 {name=MIP W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l53 lab=inp}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l54 lab=p1db}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l55 lab=fbp}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l56 lab=vdd}
T {W=4 L=0.35 nf=1: input steering to the drain node on p1d} 2440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 300 0 0 {name=MJP W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l57 lab=inp}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l58 lab=p2db}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l59 lab=plp}
C {devices/lab_pin.sym} 2820 300 0 1 {name=l60 lab=vdd}
T {W=4 L=0.35 nf=1: input steering to the pseudo load on p2d} 2840 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MQP W=6 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l61 lab=plp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l62 lab=vbp}
C {devices/lab_pin.sym} 20 570 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 1 {name=l64 lab=vdd}
T {W=6 L=1 nf=2: pseudo-load source, 6.5 uA} 40 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=MHP W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 380 600 0 0 {name=l66 lab=vgg}
C {devices/lab_pin.sym} 420 570 0 1 {name=l67 lab=plp}
C {devices/lab_pin.sym} 420 600 0 1 {name=l68 lab=vdd}
T {W=4 L=0.5 nf=1: pseudo-load GGA replica, a quarter of T_G at a quarter current} 440 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=MNP W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l69 lab=fbp}
C {devices/lab_pin.sym} 780 600 0 0 {name=l70 lab=cmg}
C {devices/lab_pin.sym} 820 630 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 820 600 0 1 {name=l72 lab=vss}
T {W=1 L=2 nf=1: CMFB sink, about 9.75 uA, long and narrow so X sits near 0.27 V} 840 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=MCP W=2.5 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l73 lab=outp}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l74 lab=gbp}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l75 lab=xc}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l76 lab=vss}
T {W=2.5 L=2 nf=1: output copy of pair B, scaled to the output coefficient} 1240 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 600 0 0 {name=MOP W=9 L=1 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l77 lab=outp}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l78 lab=vbp}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l80 lab=vdd}
T {W=9 L=1 nf=3: output common-mode source, half the copy tail} 1640 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 600 0 0 {name=MPN W=69 L=1 nf=23 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l81 lab=fbn}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l82 lab=vbp}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l84 lab=vdd}
T {W=69 L=1 nf=23: T_P, 74.75 uA = 2J + I_G + CMFB 9.75 uA} 2040 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 600 0 0 {name=MGN W=16 L=0.5 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l85 lab=gn}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l86 lab=vgg}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l87 lab=fbn}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l88 lab=vdd}
T {W=16 L=0.5 nf=4: T_G, grounded gate, 26 uA at about 0.15 V overdrive} 2440 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=MSN W=24 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l89 lab=gn}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l90 lab=ib}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2820 600 0 1 {name=l92 lab=vss}
T {W=24 L=2 nf=8: I_G, 26 uA GGA load, sets gm_G for the drain-node pole} 2840 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=MAN W=5 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l93 lab=fbn}
C {devices/lab_pin.sym} -20 900 0 0 {name=l94 lab=gan}
C {devices/lab_pin.sym} 20 930 0 1 {name=l95 lab=xa}
C {devices/lab_pin.sym} 20 900 0 1 {name=l96 lab=vss}
T {W=5 L=2 nf=1: memory A, J = 19.5 uA at about 0.2 V overdrive} 40 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 900 0 0 {name=MBN W=5 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 1 {name=l97 lab=fbn}
C {devices/lab_pin.sym} 380 900 0 0 {name=l98 lab=gbn}
C {devices/lab_pin.sym} 420 930 0 1 {name=l99 lab=xb}
C {devices/lab_pin.sym} 420 900 0 1 {name=l100 lab=vss}
T {W=5 L=2 nf=1: memory B, J = 19.5 uA, holds -v} 440 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 900 0 0 {name=MWAN W=8 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 930 0 1 {name=l101 lab=gan}
C {devices/lab_pin.sym} 780 900 0 0 {name=l102 lab=p1b}
C {devices/lab_pin.sym} 820 870 0 1 {name=l103 lab=gn}
C {devices/lab_pin.sym} 820 900 0 1 {name=l104 lab=vdd}
T {W=8 L=0.35 nf=2: sampling switch A on p1, below 1 kOhm at ss -40 C 1.62 V} 840 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 900 0 0 {name=MWBN W=8 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l105 lab=gbn}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l106 lab=p2b}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l107 lab=gn}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l108 lab=vdd}
T {W=8 L=0.35 nf=2: sampling switch B on p2} 1240 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 900 0 0 {name=CAN model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 870 0 1 {name=l109 lab=gan}
C {devices/lab_pin.sym} 1600 930 0 1 {name=l110 lab=vss}
T {44x44 MIM, about 3.9 pF: memory capacitor for the noise budget} 1640 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 900 0 0 {name=CBN model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 870 0 1 {name=l111 lab=gbn}
C {devices/lab_pin.sym} 2000 930 0 1 {name=l112 lab=vss}
T {44x44 MIM, about 3.9 pF: memory capacitor} 2040 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 900 0 0 {name=MIN W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l113 lab=inn}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l114 lab=p1db}
C {devices/lab_pin.sym} 2420 870 0 1 {name=l115 lab=fbn}
C {devices/lab_pin.sym} 2420 900 0 1 {name=l116 lab=vdd}
T {W=4 L=0.35 nf=1: input steering to the drain node on p1d} 2440 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 900 0 0 {name=MJN W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 930 0 1 {name=l117 lab=inn}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l118 lab=p2db}
C {devices/lab_pin.sym} 2820 870 0 1 {name=l119 lab=pln}
C {devices/lab_pin.sym} 2820 900 0 1 {name=l120 lab=vdd}
T {W=4 L=0.35 nf=1: input steering to the pseudo load on p2d} 2840 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MQN W=6 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l121 lab=pln}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l122 lab=vbp}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l124 lab=vdd}
T {W=6 L=1 nf=2: pseudo-load source, 6.5 uA} 40 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1200 0 0 {name=MHN W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l125 lab=vss}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l126 lab=vgg}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l127 lab=pln}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l128 lab=vdd}
T {W=4 L=0.5 nf=1: pseudo-load GGA replica, a quarter of T_G at a quarter current} 440 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1200 0 0 {name=MNN W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l129 lab=fbn}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l130 lab=cmg}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l132 lab=vss}
T {W=1 L=2 nf=1: CMFB sink, about 9.75 uA, long and narrow so X sits near 0.27 V} 840 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1200 0 0 {name=MCN W=2.5 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l133 lab=outn}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l134 lab=gbn}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l135 lab=xc}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l136 lab=vss}
T {W=2.5 L=2 nf=1: output copy of pair B, scaled to the output coefficient} 1240 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1200 0 0 {name=MON W=9 L=1 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l137 lab=outn}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l138 lab=vbp}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l140 lab=vdd}
T {W=9 L=1 nf=3: output common-mode source, half the copy tail} 1640 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MTA W=36 L=2 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l141 lab=xa}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l142 lab=ib}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l144 lab=vss}
T {W=36 L=2 nf=12: T_2J, 39 uA pair tail, about 0.12 V overdrive} 2040 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1200 0 0 {name=MLA W=10 L=1 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l145 lab=la}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l146 lab=la}
C {devices/lab_pin.sym} 2420 1230 0 1 {name=l147 lab=xa}
C {devices/lab_pin.sym} 2420 1200 0 1 {name=l148 lab=vss}
T {W=10 L=1 nf=2: T_L level shifter, near weak inversion} 2440 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 1200 0 0 {name=MLPA W=3 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 1230 0 1 {name=l149 lab=la}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l150 lab=vbp}
C {devices/lab_pin.sym} 2820 1170 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 2820 1200 0 1 {name=l152 lab=vdd}
T {W=3 L=1: T_LP, 3.25 uA into the level shifter} 2840 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MLNA W=3 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l153 lab=xa}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l154 lab=ib}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l156 lab=vss}
T {W=3 L=2: T_LN, takes the shifter current back out of X} 40 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1500 0 0 {name=MKA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l157 lab=cmg}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l158 lab=p1}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l159 lab=la}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l160 lab=vss}
T {W=1 L=0.15 nf=1: CMFB gate follows pair A on p1} 440 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1500 0 0 {name=MKPA W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l161 lab=cmg}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l162 lab=p1b}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l163 lab=la}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l164 lab=vdd}
T {W=1 L=0.35 nf=1: PMOS half of the CMFB transmission gate} 840 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1500 0 0 {name=MRA W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l165 lab=gap}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l166 lab=rstb}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l167 lab=gan}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l168 lab=vdd}
T {W=2 L=0.35 nf=1: reset shorts the two memory gates of pair A} 1240 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=MTB W=36 L=2 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l169 lab=xb}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l170 lab=ib}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l172 lab=vss}
T {W=36 L=2 nf=12: T_2J, 39 uA pair tail, about 0.12 V overdrive} 1640 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1500 0 0 {name=MLB W=10 L=1 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=l173 lab=lb}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l174 lab=lb}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=l175 lab=xb}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=l176 lab=vss}
T {W=10 L=1 nf=2: T_L level shifter, near weak inversion} 2040 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1500 0 0 {name=MLPB W=3 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 1530 0 1 {name=l177 lab=lb}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l178 lab=vbp}
C {devices/lab_pin.sym} 2420 1470 0 1 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 2420 1500 0 1 {name=l180 lab=vdd}
T {W=3 L=1: T_LP, 3.25 uA into the level shifter} 2440 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1500 0 0 {name=MLNB W=3 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1470 0 1 {name=l181 lab=xb}
C {devices/lab_pin.sym} 2780 1500 0 0 {name=l182 lab=ib}
C {devices/lab_pin.sym} 2820 1530 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 2820 1500 0 1 {name=l184 lab=vss}
T {W=3 L=2: T_LN, takes the shifter current back out of X} 2840 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1800 0 0 {name=MKB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l185 lab=cmg}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l186 lab=p2}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l187 lab=lb}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l188 lab=vss}
T {W=1 L=0.15 nf=1: CMFB gate follows pair B on p2} 40 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1800 0 0 {name=MKPB W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l189 lab=cmg}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l190 lab=p2b}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l191 lab=lb}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l192 lab=vdd}
T {W=1 L=0.35 nf=1: PMOS half of the CMFB transmission gate} 440 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1800 0 0 {name=MRB W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l193 lab=gbp}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l194 lab=rstb}
C {devices/lab_pin.sym} 820 1770 0 1 {name=l195 lab=gbn}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l196 lab=vdd}
T {W=2 L=0.35 nf=1: reset shorts the two memory gates of pair B} 840 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=MTC W=18 L=2 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l197 lab=xc}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l198 lab=ib}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l200 lab=vss}
T {W=18 L=2 nf=6: output copy tail, same density as T_2J} 1240 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1800 0 0 {name=MRN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=l201 lab=rstb}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l202 lab=rst}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=l204 lab=vss}
T {W=1 L=0.15 nf=1: reset inverter} 1640 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1800 0 0 {name=MRI W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1830 0 1 {name=l205 lab=rstb}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l206 lab=rst}
C {devices/lab_pin.sym} 2020 1770 0 1 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 2020 1800 0 1 {name=l208 lab=vdd}
T {W=2 L=0.15 nf=1: reset inverter} 2040 1850 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2300 0 0 {name=Cw1 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 0 2270 0 1 {name=l209 lab=gp}
C {devices/lab_pin.sym} 0 2330 0 1 {name=l210 lab=vss}
C {devices/capa.sym} 400 2300 0 0 {name=Cw2 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 400 2270 0 1 {name=l211 lab=gn}
C {devices/lab_pin.sym} 400 2330 0 1 {name=l212 lab=vss}
C {devices/capa.sym} 800 2300 0 0 {name=Cw3 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 800 2270 0 1 {name=l213 lab=gap}
C {devices/lab_pin.sym} 800 2330 0 1 {name=l214 lab=vss}
C {devices/capa.sym} 1200 2300 0 0 {name=Cw4 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1200 2270 0 1 {name=l215 lab=gan}
C {devices/lab_pin.sym} 1200 2330 0 1 {name=l216 lab=vss}
C {devices/capa.sym} 1600 2300 0 0 {name=Cw5 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1600 2270 0 1 {name=l217 lab=gbp}
C {devices/lab_pin.sym} 1600 2330 0 1 {name=l218 lab=vss}
C {devices/capa.sym} 2000 2300 0 0 {name=Cw6 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 2000 2270 0 1 {name=l219 lab=gbn}
C {devices/lab_pin.sym} 2000 2330 0 1 {name=l220 lab=vss}
C {devices/capa.sym} 2400 2300 0 0 {name=Cw7 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 2400 2270 0 1 {name=l221 lab=xa}
C {devices/lab_pin.sym} 2400 2330 0 1 {name=l222 lab=vss}
C {devices/capa.sym} 2800 2300 0 0 {name=Cw8 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 2800 2270 0 1 {name=l223 lab=xb}
C {devices/lab_pin.sym} 2800 2330 0 1 {name=l224 lab=vss}
C {devices/capa.sym} 0 2600 0 0 {name=Cw9 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 0 2570 0 1 {name=l225 lab=xc}
C {devices/lab_pin.sym} 0 2630 0 1 {name=l226 lab=vss}
C {devices/capa.sym} 400 2600 0 0 {name=Cw10 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 400 2570 0 1 {name=l227 lab=la}
C {devices/lab_pin.sym} 400 2630 0 1 {name=l228 lab=vss}
C {devices/capa.sym} 800 2600 0 0 {name=Cw11 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 800 2570 0 1 {name=l229 lab=lb}
C {devices/lab_pin.sym} 800 2630 0 1 {name=l230 lab=vss}
C {devices/capa.sym} 1200 2600 0 0 {name=Cw12 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1200 2570 0 1 {name=l231 lab=cmg}
C {devices/lab_pin.sym} 1200 2630 0 1 {name=l232 lab=vss}
C {devices/capa.sym} 1600 2600 0 0 {name=Cw13 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1600 2570 0 1 {name=l233 lab=plp}
C {devices/lab_pin.sym} 1600 2630 0 1 {name=l234 lab=vss}
C {devices/capa.sym} 2000 2600 0 0 {name=Cw14 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 2000 2570 0 1 {name=l235 lab=pln}
C {devices/lab_pin.sym} 2000 2630 0 1 {name=l236 lab=vss}
C {devices/capa.sym} 2400 2600 0 0 {name=Cw15 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 2400 2570 0 1 {name=l237 lab=vbp}
C {devices/lab_pin.sym} 2400 2630 0 1 {name=l238 lab=vss}
C {devices/capa.sym} 2800 2600 0 0 {name=Cw16 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 2800 2570 0 1 {name=l239 lab=vgg}
C {devices/lab_pin.sym} 2800 2630 0 1 {name=l240 lab=vss}
C {devices/capa.sym} 0 2900 0 0 {name=Cw17 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 0 2870 0 1 {name=l241 lab=rstb}
C {devices/lab_pin.sym} 0 2930 0 1 {name=l242 lab=vss}
T {5 fF estimated wire load on every internal net} 0 3200 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -600 80 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} -600 120 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -600 160 0 0 {name=p5 lab=fbp}
C {devices/iopin.sym} -600 200 0 0 {name=p6 lab=fbn}
C {devices/opin.sym} -600 240 0 0 {name=p7 lab=outp}
C {devices/opin.sym} -600 280 0 0 {name=p8 lab=outn}
C {devices/ipin.sym} -600 320 0 0 {name=p9 lab=p1}
C {devices/ipin.sym} -600 360 0 0 {name=p10 lab=p1b}
C {devices/ipin.sym} -600 400 0 0 {name=p11 lab=p2}
C {devices/ipin.sym} -600 440 0 0 {name=p12 lab=p2b}
C {devices/ipin.sym} -600 480 0 0 {name=p13 lab=p1d}
C {devices/ipin.sym} -600 520 0 0 {name=p14 lab=p1db}
C {devices/ipin.sym} -600 560 0 0 {name=p15 lab=p2d}
C {devices/ipin.sym} -600 600 0 0 {name=p16 lab=p2db}
C {devices/ipin.sym} -600 640 0 0 {name=p17 lab=rst}
C {devices/ipin.sym} -600 680 0 0 {name=p18 lab=ib}
T {The drain nodes are the feedback ports fbp and fbn, wired straight to the DAC.} -600 -100 0 0 0.2 0.2 {}
