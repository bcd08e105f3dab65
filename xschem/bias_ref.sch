v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=bias_en}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=ib_int1}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=ib_int2}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=ib_dac1}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=ib_dac2}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=ib_comp}
T {CORE} -60 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=1 W=60 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ng}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ng}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {W=60 L=1 nf=6: weak inversion at 3.25 uA,
gm/Id about 23} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN2 L=1 W=60 nf=6 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=n2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=ng}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=nr}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {8 x MN1: K = 8, so I R = n Ut ln K, about 68
mV at tt} 340 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 800 0 0 0 {name=R1 W=1 L=177 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l9 lab=nr}
C {devices/lab_pin.sym} 800 30 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 lab=vss}
T {W=1 L=177 n-diffusion, about 21 kOhm: 3.25
uA, so that twice ib_dac is 6.5 uA at tt} 740 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MNC1 L=1 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l12 lab=g2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l13 lab=g2}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l14 lab=ng}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l15 lab=vss}
T {W=20 L=1 LVT: cascode diode, holds MN1 and
MN2 at equal Vds} 1140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=MNC2 L=1 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l16 lab=pm}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l17 lab=g2}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l18 lab=n2}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l19 lab=vss}
T {same as MNC1: the drain of MN2 stays at ng
whatever vdd does} 1540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MP1 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l21 lab=pm}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l22 lab=x1}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l23 lab=vdd}
T {W=8 L=2 LVT: mirror unit, 3.25 uA at Vov
about 0.18 V} 1940 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MPC1 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l24 lab=x1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l25 lab=pcas}
C {devices/lab_pin.sym} 20 430 0 1 {name=l26 lab=g2}
C {devices/lab_pin.sym} 20 400 0 1 {name=l27 lab=vdd}
T {W=8 L=1 LVT: cascode unit} -60 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=MP2 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 380 400 0 0 {name=l29 lab=pm}
C {devices/lab_pin.sym} 420 430 0 1 {name=l30 lab=x2}
C {devices/lab_pin.sym} 420 400 0 1 {name=l31 lab=vdd}
T {mirror unit, reference side} 340 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=MPC2 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l32 lab=x2}
C {devices/lab_pin.sym} 780 400 0 0 {name=l33 lab=pcas}
C {devices/lab_pin.sym} 820 430 0 1 {name=l34 lab=pm}
C {devices/lab_pin.sym} 820 400 0 1 {name=l35 lab=vdd}
T {cascode of the low-voltage diode} 740 460 0 0 0.2 0.2 {}
T {CASCODE BIAS} -60 640 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN3 L=1 W=30 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l36 lab=pcas}
C {devices/lab_pin.sym} -20 800 0 0 {name=l37 lab=ng}
C {devices/lab_pin.sym} 20 830 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l39 lab=vss}
T {W=30 L=1: half of MN1, about 1.7 uA} -60 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 800 0 0 {name=MPB L=1.4 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 380 800 0 0 {name=l41 lab=pcas}
C {devices/lab_pin.sym} 420 830 0 1 {name=l42 lab=pcas}
C {devices/lab_pin.sym} 420 800 0 1 {name=l43 lab=vdd}
T {W=0.42 L=1.4 LVT: narrow diode, leaves at
least 45 mV above Vdsat on mirror and
cascode at every corner} 340 860 0 0 0.2 0.2 {}
T {OUTPUTS} -60 1040 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MO1 L=2 W=8 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l45 lab=pm}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l46 lab=y1}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l47 lab=vdd}
T {two units: 6.5 uA} -60 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1200 0 0 {name=MOC1 L=1 W=8 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l48 lab=y1}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l49 lab=pcas}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l50 lab=ib_int1}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l51 lab=vdd}
T {two cascode units} 340 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1200 0 0 {name=MO2 L=2 W=8 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l53 lab=pm}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l54 lab=y2}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l55 lab=vdd}
T {two units: 6.5 uA} 740 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1200 0 0 {name=MOC2 L=1 W=8 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l56 lab=y2}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l57 lab=pcas}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l58 lab=ib_int2}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l59 lab=vdd}
T {two cascode units} 1140 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1200 0 0 {name=MO3 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l61 lab=pm}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l62 lab=y3}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l63 lab=vdd}
T {one unit: 3.25 uA} 1540 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1200 0 0 {name=MOC3 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l64 lab=y3}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l65 lab=pcas}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l66 lab=ib_dac1}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l67 lab=vdd}
T {cascode unit} 1940 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=MO4 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l69 lab=pm}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l70 lab=y4}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l71 lab=vdd}
T {one unit: 3.25 uA} -60 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1600 0 0 {name=MOC4 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l72 lab=y4}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l73 lab=pcas}
C {devices/lab_pin.sym} 420 1630 0 1 {name=l74 lab=ib_dac2}
C {devices/lab_pin.sym} 420 1600 0 1 {name=l75 lab=vdd}
T {cascode unit} 340 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1600 0 0 {name=MO5 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 0 1 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l77 lab=pm}
C {devices/lab_pin.sym} 820 1630 0 1 {name=l78 lab=y5}
C {devices/lab_pin.sym} 820 1600 0 1 {name=l79 lab=vdd}
T {one unit: 3.25 uA} 740 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1600 0 0 {name=MOC5 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 1 {name=l80 lab=y5}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l81 lab=pcas}
C {devices/lab_pin.sym} 1220 1630 0 1 {name=l82 lab=ib_comp}
C {devices/lab_pin.sym} 1220 1600 0 1 {name=l83 lab=vdd}
T {cascode unit} 1140 1660 0 0 0.2 0.2 {}
T {START-UP} -60 1840 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MSP L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l84 lab=vdd}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l85 lab=bias_en}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l86 lab=idle}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l87 lab=vdd}
T {precharges idle in power-down} -60 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2000 0 0 {name=CS model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1970 0 1 {name=l88 lab=idle}
C {devices/lab_pin.sym} 400 2030 0 1 {name=l89 lab=vdd}
T {10x10 MIM, about 0.2 pF: idle follows a
supply ramp when bias_en is already high} 340 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2000 0 0 {name=MSD L=1 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1970 0 1 {name=l90 lab=idle}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l91 lab=ng}
C {devices/lab_pin.sym} 820 2030 0 1 {name=l92 lab=vss}
C {devices/lab_pin.sym} 820 2000 0 1 {name=l93 lab=vss}
T {W=10 L=1: clears idle once ng nears its
final value, then rests at Vds 0} 740 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2000 0 0 {name=MKP1 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1970 0 1 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l95 lab=idle}
C {devices/lab_pin.sym} 1220 2030 0 1 {name=l96 lab=kickb}
C {devices/lab_pin.sym} 1220 2000 0 1 {name=l97 lab=vdd}
T {NAND of idle and bias_en, L=1 for low
leakage at ff, 85 C} 1140 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2000 0 0 {name=MKP2 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1970 0 1 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 1580 2000 0 0 {name=l99 lab=bias_en}
C {devices/lab_pin.sym} 1620 2030 0 1 {name=l100 lab=kickb}
C {devices/lab_pin.sym} 1620 2000 0 1 {name=l101 lab=vdd}
T {NAND of idle and bias_en} 1540 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2000 0 0 {name=MKN1 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1970 0 1 {name=l102 lab=kickb}
C {devices/lab_pin.sym} 1980 2000 0 0 {name=l103 lab=idle}
C {devices/lab_pin.sym} 2020 2030 0 1 {name=l104 lab=kick_mid}
C {devices/lab_pin.sym} 2020 2000 0 1 {name=l105 lab=vss}
T {NAND of idle and bias_en} 1940 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MKN2 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l106 lab=kick_mid}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l107 lab=bias_en}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l108 lab=vss}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l109 lab=vss}
T {NAND of idle and bias_en} -60 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2400 0 0 {name=MIP L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2370 0 1 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l111 lab=kickb}
C {devices/lab_pin.sym} 420 2430 0 1 {name=l112 lab=kick}
C {devices/lab_pin.sym} 420 2400 0 1 {name=l113 lab=vdd}
T {kick inverter} 340 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=MIN L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2370 0 1 {name=l114 lab=kick}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l115 lab=kickb}
C {devices/lab_pin.sym} 820 2430 0 1 {name=l116 lab=vss}
C {devices/lab_pin.sym} 820 2400 0 1 {name=l117 lab=vss}
T {kick inverter} 740 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=MINJ1 L=6 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2370 0 1 {name=l118 lab=pm}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l119 lab=kick}
C {devices/lab_pin.sym} 1220 2430 0 1 {name=l120 lab=vss}
C {devices/lab_pin.sym} 1220 2400 0 1 {name=l121 lab=vss}
T {W=0.42 L=6: pulls the mirror gates down,
long to limit the start-up overshoot} 1140 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2400 0 0 {name=MINJ2 L=6 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2370 0 1 {name=l122 lab=pcas}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l123 lab=kick}
C {devices/lab_pin.sym} 1620 2430 0 1 {name=l124 lab=vss}
C {devices/lab_pin.sym} 1620 2400 0 1 {name=l125 lab=vss}
T {W=0.42 L=6: pulls the cascode gates down} 1540 2460 0 0 0.2 0.2 {}
T {POWER-DOWN} -60 2640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2800 0 0 {name=MEP L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2770 0 1 {name=l126 lab=vdd}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l127 lab=bias_en}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l128 lab=enb}
C {devices/lab_pin.sym} 20 2800 0 1 {name=l129 lab=vdd}
T {enable inverter} -60 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2800 0 0 {name=MEN L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2770 0 1 {name=l130 lab=enb}
C {devices/lab_pin.sym} 380 2800 0 0 {name=l131 lab=bias_en}
C {devices/lab_pin.sym} 420 2830 0 1 {name=l132 lab=vss}
C {devices/lab_pin.sym} 420 2800 0 1 {name=l133 lab=vss}
T {enable inverter} 340 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2800 0 0 {name=MCP1 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2770 0 1 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 780 2800 0 0 {name=l135 lab=bias_en}
C {devices/lab_pin.sym} 820 2830 0 1 {name=l136 lab=pm}
C {devices/lab_pin.sym} 820 2800 0 1 {name=l137 lab=vdd}
T {cuts the mirror gates} 740 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2800 0 0 {name=MCP2 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2770 0 1 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 1180 2800 0 0 {name=l139 lab=bias_en}
C {devices/lab_pin.sym} 1220 2830 0 1 {name=l140 lab=pcas}
C {devices/lab_pin.sym} 1220 2800 0 1 {name=l141 lab=vdd}
T {cuts the cascode gates} 1140 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2800 0 0 {name=MCN1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2770 0 1 {name=l142 lab=ng}
C {devices/lab_pin.sym} 1580 2800 0 0 {name=l143 lab=enb}
C {devices/lab_pin.sym} 1620 2830 0 1 {name=l144 lab=vss}
C {devices/lab_pin.sym} 1620 2800 0 1 {name=l145 lab=vss}
T {cuts the core NMOS gates} 1540 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2800 0 0 {name=MCN2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2770 0 1 {name=l146 lab=g2}
C {devices/lab_pin.sym} 1980 2800 0 0 {name=l147 lab=enb}
C {devices/lab_pin.sym} 2020 2830 0 1 {name=l148 lab=vss}
C {devices/lab_pin.sym} 2020 2800 0 1 {name=l149 lab=vss}
T {cuts the NMOS cascode gates} 1940 2860 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 3400 0 0 {name=Cw1 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 0 3370 0 1 {name=l150 lab=ng}
C {devices/lab_pin.sym} 0 3430 0 1 {name=l151 lab=vss}
C {devices/capa.sym} 200 3400 0 0 {name=Cw2 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 200 3370 0 1 {name=l152 lab=g2}
C {devices/lab_pin.sym} 200 3430 0 1 {name=l153 lab=vss}
C {devices/capa.sym} 400 3400 0 0 {name=Cw3 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 400 3370 0 1 {name=l154 lab=n2}
C {devices/lab_pin.sym} 400 3430 0 1 {name=l155 lab=vss}
C {devices/capa.sym} 600 3400 0 0 {name=Cw4 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 600 3370 0 1 {name=l156 lab=pm}
C {devices/lab_pin.sym} 600 3430 0 1 {name=l157 lab=vss}
C {devices/capa.sym} 800 3400 0 0 {name=Cw5 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 800 3370 0 1 {name=l158 lab=nr}
C {devices/lab_pin.sym} 800 3430 0 1 {name=l159 lab=vss}
C {devices/capa.sym} 1000 3400 0 0 {name=Cw6 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1000 3370 0 1 {name=l160 lab=x1}
C {devices/lab_pin.sym} 1000 3430 0 1 {name=l161 lab=vss}
C {devices/capa.sym} 1200 3400 0 0 {name=Cw7 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1200 3370 0 1 {name=l162 lab=x2}
C {devices/lab_pin.sym} 1200 3430 0 1 {name=l163 lab=vss}
C {devices/capa.sym} 1400 3400 0 0 {name=Cw8 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1400 3370 0 1 {name=l164 lab=pcas}
C {devices/lab_pin.sym} 1400 3430 0 1 {name=l165 lab=vss}
C {devices/capa.sym} 1600 3400 0 0 {name=Cw9 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1600 3370 0 1 {name=l166 lab=y1}
C {devices/lab_pin.sym} 1600 3430 0 1 {name=l167 lab=vss}
C {devices/capa.sym} 1800 3400 0 0 {name=Cw10 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1800 3370 0 1 {name=l168 lab=y2}
C {devices/lab_pin.sym} 1800 3430 0 1 {name=l169 lab=vss}
C {devices/capa.sym} 2000 3400 0 0 {name=Cw11 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 2000 3370 0 1 {name=l170 lab=y3}
C {devices/lab_pin.sym} 2000 3430 0 1 {name=l171 lab=vss}
C {devices/capa.sym} 2200 3400 0 0 {name=Cw12 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 2200 3370 0 1 {name=l172 lab=y4}
C {devices/lab_pin.sym} 2200 3430 0 1 {name=l173 lab=vss}
C {devices/capa.sym} 0 3600 0 0 {name=Cw13 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 0 3570 0 1 {name=l174 lab=y5}
C {devices/lab_pin.sym} 0 3630 0 1 {name=l175 lab=vss}
C {devices/capa.sym} 200 3600 0 0 {name=Cw14 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 200 3570 0 1 {name=l176 lab=idle}
C {devices/lab_pin.sym} 200 3630 0 1 {name=l177 lab=vss}
C {devices/capa.sym} 400 3600 0 0 {name=Cw15 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 400 3570 0 1 {name=l178 lab=kickb}
C {devices/lab_pin.sym} 400 3630 0 1 {name=l179 lab=vss}
C {devices/capa.sym} 600 3600 0 0 {name=Cw16 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 600 3570 0 1 {name=l180 lab=kick_mid}
C {devices/lab_pin.sym} 600 3630 0 1 {name=l181 lab=vss}
C {devices/capa.sym} 800 3600 0 0 {name=Cw17 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 800 3570 0 1 {name=l182 lab=kick}
C {devices/lab_pin.sym} 800 3630 0 1 {name=l183 lab=vss}
C {devices/capa.sym} 1000 3600 0 0 {name=Cw18 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1000 3570 0 1 {name=l184 lab=enb}
C {devices/lab_pin.sym} 1000 3630 0 1 {name=l185 lab=vss}
T {WIRE LOADS} -60 3240 0 0 0.4 0.4 {}
T {Estimated routing, 5 fF on every internal net} -60 3300 0 0 0.2 0.2 {}
