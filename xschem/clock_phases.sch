v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=pd}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=p1}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=p1b}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=p2}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=p2b}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=p1d}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=p1db}
C {devices/opin.sym} -400 400 0 0 {name=p11 lab=p2d}
C {devices/opin.sym} -400 440 0 0 {name=p12 lab=p2db}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=clkb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {W=0.42/0.84: clock input} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 30 0 1 {name=l5 lab=clkb}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=vdd}
T {W=0.42/0.84: clock input} 260 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l9 lab=clka}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=clkb}
C {devices/lab_pin.sym} 660 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
T {W=0.42/0.84: clock input} 580 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 30 0 1 {name=l13 lab=clka}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=clkb}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=vdd}
T {W=0.42/0.84: clock input} 900 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l17 lab=n1}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=clkb}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 lab=vss}
T {NOR3: sets p1 after p2 is low} 1220 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l21 lab=n1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=f2}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 lab=vss}
T {NOR3: sets p1 after p2 is low} 1540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l25 lab=n1}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l26 lab=pd}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l28 lab=vss}
T {NOR3: sets p1 after p2 is low} 1860 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=MP3 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l29 lab=n1_s1}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l30 lab=clkb}
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l32 lab=vdd}
T {NOR3: sets p1 after p2 is low} 2180 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MP4 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 1 {name=l33 lab=n1_s2}
C {devices/lab_pin.sym} -20 320 0 0 {name=l34 lab=f2}
C {devices/lab_pin.sym} 20 290 0 1 {name=l35 lab=n1_s1}
C {devices/lab_pin.sym} 20 320 0 1 {name=l36 lab=vdd}
T {NOR3: sets p1 after p2 is low} -60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 320 0 0 {name=MP5 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 350 0 1 {name=l37 lab=n1}
C {devices/lab_pin.sym} 300 320 0 0 {name=l38 lab=pd}
C {devices/lab_pin.sym} 340 290 0 1 {name=l39 lab=n1_s2}
C {devices/lab_pin.sym} 340 320 0 1 {name=l40 lab=vdd}
T {NOR3: sets p1 after p2 is low} 260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 320 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 290 0 1 {name=l41 lab=n2}
C {devices/lab_pin.sym} 620 320 0 0 {name=l42 lab=clka}
C {devices/lab_pin.sym} 660 350 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 660 320 0 1 {name=l44 lab=vss}
T {NOR3: sets p2 after p1 is low} 580 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 320 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 290 0 1 {name=l45 lab=n2}
C {devices/lab_pin.sym} 940 320 0 0 {name=l46 lab=f1}
C {devices/lab_pin.sym} 980 350 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 980 320 0 1 {name=l48 lab=vss}
T {NOR3: sets p2 after p1 is low} 900 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 320 0 0 {name=MN8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 290 0 1 {name=l49 lab=n2}
C {devices/lab_pin.sym} 1260 320 0 0 {name=l50 lab=pd}
C {devices/lab_pin.sym} 1300 350 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1300 320 0 1 {name=l52 lab=vss}
T {NOR3: sets p2 after p1 is low} 1220 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 320 0 0 {name=MP6 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 350 0 1 {name=l53 lab=n2_s1}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l54 lab=clka}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1620 320 0 1 {name=l56 lab=vdd}
T {NOR3: sets p2 after p1 is low} 1540 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 320 0 0 {name=MP7 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 350 0 1 {name=l57 lab=n2_s2}
C {devices/lab_pin.sym} 1900 320 0 0 {name=l58 lab=f1}
C {devices/lab_pin.sym} 1940 290 0 1 {name=l59 lab=n2_s1}
C {devices/lab_pin.sym} 1940 320 0 1 {name=l60 lab=vdd}
T {NOR3: sets p2 after p1 is low} 1860 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 320 0 0 {name=MP8 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 350 0 1 {name=l61 lab=n2}
C {devices/lab_pin.sym} 2220 320 0 0 {name=l62 lab=pd}
C {devices/lab_pin.sym} 2260 290 0 1 {name=l63 lab=n2_s2}
C {devices/lab_pin.sym} 2260 320 0 1 {name=l64 lab=vdd}
T {NOR3: sets p2 after p1 is low} 2180 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l65 lab=f1_a}
C {devices/lab_pin.sym} -20 640 0 0 {name=l66 lab=n1}
C {devices/lab_pin.sym} 20 670 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 640 0 1 {name=l68 lab=vss}
T {W=0.42/0.84: delay unit driver} -60 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 640 0 0 {name=MP9 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 670 0 1 {name=l69 lab=f1_a}
C {devices/lab_pin.sym} 300 640 0 0 {name=l70 lab=n1}
C {devices/lab_pin.sym} 340 610 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 340 640 0 1 {name=l72 lab=vdd}
T {W=0.42/0.84: delay unit driver} 260 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 640 0 0 {name=R1 W=0.35 L=44 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 610 0 1 {name=l73 lab=f1_a}
C {devices/lab_pin.sym} 640 670 0 1 {name=l74 lab=f1_rc}
C {devices/lab_pin.sym} 620 640 0 0 {name=l75 lab=vss}
T {W=0.35 L=44: about 45 kOhm, RC sets the unit delay} 580 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 640 0 0 {name=C1 W=8.5 L=8.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 960 610 0 1 {name=l76 lab=f1_rc}
C {devices/lab_pin.sym} 960 670 0 1 {name=l77 lab=vss}
T {8.5 x 8.5 um: about 150 fF for the unit delay} 900 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 640 0 0 {name=MN10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 610 0 1 {name=l78 lab=f1}
C {devices/lab_pin.sym} 1260 640 0 0 {name=l79 lab=f1_rc}
C {devices/lab_pin.sym} 1300 670 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} 1300 640 0 1 {name=l81 lab=vss}
T {W=0.42/0.84: slicer at mid-rail} 1220 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 640 0 0 {name=MP10 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 670 0 1 {name=l82 lab=f1}
C {devices/lab_pin.sym} 1580 640 0 0 {name=l83 lab=f1_rc}
C {devices/lab_pin.sym} 1620 610 0 1 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 1620 640 0 1 {name=l85 lab=vdd}
T {W=0.42/0.84: slicer at mid-rail} 1540 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 640 0 0 {name=MN11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 610 0 1 {name=l86 lab=f2_a}
C {devices/lab_pin.sym} 1900 640 0 0 {name=l87 lab=n2}
C {devices/lab_pin.sym} 1940 670 0 1 {name=l88 lab=vss}
C {devices/lab_pin.sym} 1940 640 0 1 {name=l89 lab=vss}
T {W=0.42/0.84: delay unit driver} 1860 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 640 0 0 {name=MP11 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 670 0 1 {name=l90 lab=f2_a}
C {devices/lab_pin.sym} 2220 640 0 0 {name=l91 lab=n2}
C {devices/lab_pin.sym} 2260 610 0 1 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 2260 640 0 1 {name=l93 lab=vdd}
T {W=0.42/0.84: delay unit driver} 2180 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 960 0 0 {name=R2 W=0.35 L=44 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 930 0 1 {name=l94 lab=f2_a}
C {devices/lab_pin.sym} 0 990 0 1 {name=l95 lab=f2_rc}
C {devices/lab_pin.sym} -20 960 0 0 {name=l96 lab=vss}
T {W=0.35 L=44: about 45 kOhm, RC sets the unit delay} -60 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 960 0 0 {name=C2 W=8.5 L=8.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 320 930 0 1 {name=l97 lab=f2_rc}
C {devices/lab_pin.sym} 320 990 0 1 {name=l98 lab=vss}
T {8.5 x 8.5 um: about 150 fF for the unit delay} 260 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 960 0 0 {name=MN12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 930 0 1 {name=l99 lab=f2}
C {devices/lab_pin.sym} 620 960 0 0 {name=l100 lab=f2_rc}
C {devices/lab_pin.sym} 660 990 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 660 960 0 1 {name=l102 lab=vss}
T {W=0.42/0.84: slicer at mid-rail} 580 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 960 0 0 {name=MP12 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 990 0 1 {name=l103 lab=f2}
C {devices/lab_pin.sym} 940 960 0 0 {name=l104 lab=f2_rc}
C {devices/lab_pin.sym} 980 930 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 980 960 0 1 {name=l106 lab=vdd}
T {W=0.42/0.84: slicer at mid-rail} 900 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 960 0 0 {name=MN13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 930 0 1 {name=l107 lab=g1_a}
C {devices/lab_pin.sym} 1260 960 0 0 {name=l108 lab=f1}
C {devices/lab_pin.sym} 1300 990 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1300 960 0 1 {name=l110 lab=vss}
T {W=0.42/0.84: delay unit driver} 1220 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 960 0 0 {name=MP13 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 990 0 1 {name=l111 lab=g1_a}
C {devices/lab_pin.sym} 1580 960 0 0 {name=l112 lab=f1}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1620 960 0 1 {name=l114 lab=vdd}
T {W=0.42/0.84: delay unit driver} 1540 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1920 960 0 0 {name=R3 W=0.35 L=44 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 930 0 1 {name=l115 lab=g1_a}
C {devices/lab_pin.sym} 1920 990 0 1 {name=l116 lab=g1_rc}
C {devices/lab_pin.sym} 1900 960 0 0 {name=l117 lab=vss}
T {W=0.35 L=44: about 45 kOhm, RC sets the unit delay} 1860 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 960 0 0 {name=C3 W=8.5 L=8.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2240 930 0 1 {name=l118 lab=g1_rc}
C {devices/lab_pin.sym} 2240 990 0 1 {name=l119 lab=vss}
T {8.5 x 8.5 um: about 150 fF for the unit delay} 2180 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=MN14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l120 lab=g1}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l121 lab=g1_rc}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l123 lab=vss}
T {W=0.42/0.84: slicer at mid-rail} -60 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1280 0 0 {name=MP14 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1310 0 1 {name=l124 lab=g1}
C {devices/lab_pin.sym} 300 1280 0 0 {name=l125 lab=g1_rc}
C {devices/lab_pin.sym} 340 1250 0 1 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 340 1280 0 1 {name=l127 lab=vdd}
T {W=0.42/0.84: slicer at mid-rail} 260 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1280 0 0 {name=MN15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1250 0 1 {name=l128 lab=h1_a}
C {devices/lab_pin.sym} 620 1280 0 0 {name=l129 lab=g1}
C {devices/lab_pin.sym} 660 1310 0 1 {name=l130 lab=vss}
C {devices/lab_pin.sym} 660 1280 0 1 {name=l131 lab=vss}
T {W=0.42/0.84: delay unit driver} 580 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1280 0 0 {name=MP15 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1310 0 1 {name=l132 lab=h1_a}
C {devices/lab_pin.sym} 940 1280 0 0 {name=l133 lab=g1}
C {devices/lab_pin.sym} 980 1250 0 1 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 980 1280 0 1 {name=l135 lab=vdd}
T {W=0.42/0.84: delay unit driver} 900 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 1280 0 0 {name=R4 W=0.35 L=44 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 1250 0 1 {name=l136 lab=h1_a}
C {devices/lab_pin.sym} 1280 1310 0 1 {name=l137 lab=h1_rc}
C {devices/lab_pin.sym} 1260 1280 0 0 {name=l138 lab=vss}
T {W=0.35 L=44: about 45 kOhm, RC sets the unit delay} 1220 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1280 0 0 {name=C4 W=8.5 L=8.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1250 0 1 {name=l139 lab=h1_rc}
C {devices/lab_pin.sym} 1600 1310 0 1 {name=l140 lab=vss}
T {8.5 x 8.5 um: about 150 fF for the unit delay} 1540 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1280 0 0 {name=MN16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1250 0 1 {name=l141 lab=h1}
C {devices/lab_pin.sym} 1900 1280 0 0 {name=l142 lab=h1_rc}
C {devices/lab_pin.sym} 1940 1310 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1940 1280 0 1 {name=l144 lab=vss}
T {W=0.42/0.84: slicer at mid-rail} 1860 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1280 0 0 {name=MP16 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1310 0 1 {name=l145 lab=h1}
C {devices/lab_pin.sym} 2220 1280 0 0 {name=l146 lab=h1_rc}
C {devices/lab_pin.sym} 2260 1250 0 1 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 2260 1280 0 1 {name=l148 lab=vdd}
T {W=0.42/0.84: slicer at mid-rail} 2180 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MN17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l149 lab=g2_a}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l150 lab=f2}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l152 lab=vss}
T {W=0.42/0.84: delay unit driver} -60 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1600 0 0 {name=MP17 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1630 0 1 {name=l153 lab=g2_a}
C {devices/lab_pin.sym} 300 1600 0 0 {name=l154 lab=f2}
C {devices/lab_pin.sym} 340 1570 0 1 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 340 1600 0 1 {name=l156 lab=vdd}
T {W=0.42/0.84: delay unit driver} 260 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 1600 0 0 {name=R5 W=0.35 L=44 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 1570 0 1 {name=l157 lab=g2_a}
C {devices/lab_pin.sym} 640 1630 0 1 {name=l158 lab=g2_rc}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l159 lab=vss}
T {W=0.35 L=44: about 45 kOhm, RC sets the unit delay} 580 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1600 0 0 {name=C5 W=8.5 L=8.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 960 1570 0 1 {name=l160 lab=g2_rc}
C {devices/lab_pin.sym} 960 1630 0 1 {name=l161 lab=vss}
T {8.5 x 8.5 um: about 150 fF for the unit delay} 900 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1600 0 0 {name=MN18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1570 0 1 {name=l162 lab=g2}
C {devices/lab_pin.sym} 1260 1600 0 0 {name=l163 lab=g2_rc}
C {devices/lab_pin.sym} 1300 1630 0 1 {name=l164 lab=vss}
C {devices/lab_pin.sym} 1300 1600 0 1 {name=l165 lab=vss}
T {W=0.42/0.84: slicer at mid-rail} 1220 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1600 0 0 {name=MP18 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1630 0 1 {name=l166 lab=g2}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l167 lab=g2_rc}
C {devices/lab_pin.sym} 1620 1570 0 1 {name=l168 lab=vdd}
C {devices/lab_pin.sym} 1620 1600 0 1 {name=l169 lab=vdd}
T {W=0.42/0.84: slicer at mid-rail} 1540 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1600 0 0 {name=MN19 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1570 0 1 {name=l170 lab=h2_a}
C {devices/lab_pin.sym} 1900 1600 0 0 {name=l171 lab=g2}
C {devices/lab_pin.sym} 1940 1630 0 1 {name=l172 lab=vss}
C {devices/lab_pin.sym} 1940 1600 0 1 {name=l173 lab=vss}
T {W=0.42/0.84: delay unit driver} 1860 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1600 0 0 {name=MP19 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1630 0 1 {name=l174 lab=h2_a}
C {devices/lab_pin.sym} 2220 1600 0 0 {name=l175 lab=g2}
C {devices/lab_pin.sym} 2260 1570 0 1 {name=l176 lab=vdd}
C {devices/lab_pin.sym} 2260 1600 0 1 {name=l177 lab=vdd}
T {W=0.42/0.84: delay unit driver} 2180 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1920 0 0 {name=R6 W=0.35 L=44 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1890 0 1 {name=l178 lab=h2_a}
C {devices/lab_pin.sym} 0 1950 0 1 {name=l179 lab=h2_rc}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l180 lab=vss}
T {W=0.35 L=44: about 45 kOhm, RC sets the unit delay} -60 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 1920 0 0 {name=C6 W=8.5 L=8.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 320 1890 0 1 {name=l181 lab=h2_rc}
C {devices/lab_pin.sym} 320 1950 0 1 {name=l182 lab=vss}
T {8.5 x 8.5 um: about 150 fF for the unit delay} 260 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1920 0 0 {name=MN20 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1890 0 1 {name=l183 lab=h2}
C {devices/lab_pin.sym} 620 1920 0 0 {name=l184 lab=h2_rc}
C {devices/lab_pin.sym} 660 1950 0 1 {name=l185 lab=vss}
C {devices/lab_pin.sym} 660 1920 0 1 {name=l186 lab=vss}
T {W=0.42/0.84: slicer at mid-rail} 580 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1920 0 0 {name=MP20 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1950 0 1 {name=l187 lab=h2}
C {devices/lab_pin.sym} 940 1920 0 0 {name=l188 lab=h2_rc}
C {devices/lab_pin.sym} 980 1890 0 1 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 980 1920 0 1 {name=l190 lab=vdd}
T {W=0.42/0.84: slicer at mid-rail} 900 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1920 0 0 {name=MN21 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1890 0 1 {name=l191 lab=k2}
C {devices/lab_pin.sym} 1260 1920 0 0 {name=l192 lab=h1}
C {devices/lab_pin.sym} 1300 1950 0 1 {name=l193 lab=vss}
C {devices/lab_pin.sym} 1300 1920 0 1 {name=l194 lab=vss}
T {NOR2: p2d high after p1 is low two units} 1220 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1920 0 0 {name=MN22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1890 0 1 {name=l195 lab=k2}
C {devices/lab_pin.sym} 1580 1920 0 0 {name=l196 lab=pd}
C {devices/lab_pin.sym} 1620 1950 0 1 {name=l197 lab=vss}
C {devices/lab_pin.sym} 1620 1920 0 1 {name=l198 lab=vss}
T {NOR2: p2d high after p1 is low two units} 1540 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1920 0 0 {name=MP21 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1950 0 1 {name=l199 lab=k2_s1}
C {devices/lab_pin.sym} 1900 1920 0 0 {name=l200 lab=h1}
C {devices/lab_pin.sym} 1940 1890 0 1 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 1940 1920 0 1 {name=l202 lab=vdd}
T {NOR2: p2d high after p1 is low two units} 1860 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1920 0 0 {name=MP22 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1950 0 1 {name=l203 lab=k2}
C {devices/lab_pin.sym} 2220 1920 0 0 {name=l204 lab=pd}
C {devices/lab_pin.sym} 2260 1890 0 1 {name=l205 lab=k2_s1}
C {devices/lab_pin.sym} 2260 1920 0 1 {name=l206 lab=vdd}
T {NOR2: p2d high after p1 is low two units} 2180 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2240 0 0 {name=MN23 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2210 0 1 {name=l207 lab=k1}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l208 lab=h2}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l209 lab=vss}
C {devices/lab_pin.sym} 20 2240 0 1 {name=l210 lab=vss}
T {NOR2: p1d high after p2 is low two units} -60 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 2240 0 0 {name=MN24 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 2210 0 1 {name=l211 lab=k1}
C {devices/lab_pin.sym} 300 2240 0 0 {name=l212 lab=pd}
C {devices/lab_pin.sym} 340 2270 0 1 {name=l213 lab=vss}
C {devices/lab_pin.sym} 340 2240 0 1 {name=l214 lab=vss}
T {NOR2: p1d high after p2 is low two units} 260 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 2240 0 0 {name=MP23 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 2270 0 1 {name=l215 lab=k1_s1}
C {devices/lab_pin.sym} 620 2240 0 0 {name=l216 lab=h2}
C {devices/lab_pin.sym} 660 2210 0 1 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 660 2240 0 1 {name=l218 lab=vdd}
T {NOR2: p1d high after p2 is low two units} 580 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 2240 0 0 {name=MP24 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2270 0 1 {name=l219 lab=k1}
C {devices/lab_pin.sym} 940 2240 0 0 {name=l220 lab=pd}
C {devices/lab_pin.sym} 980 2210 0 1 {name=l221 lab=k1_s1}
C {devices/lab_pin.sym} 980 2240 0 1 {name=l222 lab=vdd}
T {NOR2: p1d high after p2 is low two units} 900 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2240 0 0 {name=MN25 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 2210 0 1 {name=l223 lab=p1_m}
C {devices/lab_pin.sym} 1260 2240 0 0 {name=l224 lab=f1}
C {devices/lab_pin.sym} 1300 2270 0 1 {name=l225 lab=vss}
C {devices/lab_pin.sym} 1300 2240 0 1 {name=l226 lab=vss}
T {W=0.42/0.84: predriver} 1220 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2240 0 0 {name=MP25 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2270 0 1 {name=l227 lab=p1_m}
C {devices/lab_pin.sym} 1580 2240 0 0 {name=l228 lab=f1}
C {devices/lab_pin.sym} 1620 2210 0 1 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 1620 2240 0 1 {name=l230 lab=vdd}
T {W=0.42/0.84: predriver} 1540 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 2240 0 0 {name=MN26 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 2210 0 1 {name=l231 lab=p1}
C {devices/lab_pin.sym} 1900 2240 0 0 {name=l232 lab=p1_m}
C {devices/lab_pin.sym} 1940 2270 0 1 {name=l233 lab=vss}
C {devices/lab_pin.sym} 1940 2240 0 1 {name=l234 lab=vss}
T {W=0.84/2: 0.3 pF in about 2 ns, narrow NMOS for leakage} 1860 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 2240 0 0 {name=MP26 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 2270 0 1 {name=l235 lab=p1}
C {devices/lab_pin.sym} 2220 2240 0 0 {name=l236 lab=p1_m}
C {devices/lab_pin.sym} 2260 2210 0 1 {name=l237 lab=vdd}
C {devices/lab_pin.sym} 2260 2240 0 1 {name=l238 lab=vdd}
T {W=0.84/2: 0.3 pF in about 2 ns, narrow NMOS for leakage} 2180 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2560 0 0 {name=MN27 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2530 0 1 {name=l239 lab=p1b_m1}
C {devices/lab_pin.sym} -20 2560 0 0 {name=l240 lab=f1}
C {devices/lab_pin.sym} 20 2590 0 1 {name=l241 lab=vss}
C {devices/lab_pin.sym} 20 2560 0 1 {name=l242 lab=vss}
T {W=0.42/0.84: predriver} -60 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 2560 0 0 {name=MP27 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 2590 0 1 {name=l243 lab=p1b_m1}
C {devices/lab_pin.sym} 300 2560 0 0 {name=l244 lab=f1}
C {devices/lab_pin.sym} 340 2530 0 1 {name=l245 lab=vdd}
C {devices/lab_pin.sym} 340 2560 0 1 {name=l246 lab=vdd}
T {W=0.42/0.84: predriver} 260 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 2560 0 0 {name=MN28 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 2530 0 1 {name=l247 lab=p1b_m2}
C {devices/lab_pin.sym} 620 2560 0 0 {name=l248 lab=p1b_m1}
C {devices/lab_pin.sym} 660 2590 0 1 {name=l249 lab=vss}
C {devices/lab_pin.sym} 660 2560 0 1 {name=l250 lab=vss}
T {W=0.42/0.84: predriver} 580 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 2560 0 0 {name=MP28 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2590 0 1 {name=l251 lab=p1b_m2}
C {devices/lab_pin.sym} 940 2560 0 0 {name=l252 lab=p1b_m1}
C {devices/lab_pin.sym} 980 2530 0 1 {name=l253 lab=vdd}
C {devices/lab_pin.sym} 980 2560 0 1 {name=l254 lab=vdd}
T {W=0.42/0.84: predriver} 900 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2560 0 0 {name=MN29 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 2530 0 1 {name=l255 lab=p1b}
C {devices/lab_pin.sym} 1260 2560 0 0 {name=l256 lab=p1b_m2}
C {devices/lab_pin.sym} 1300 2590 0 1 {name=l257 lab=vss}
C {devices/lab_pin.sym} 1300 2560 0 1 {name=l258 lab=vss}
T {W=0.84/2: 0.3 pF in about 2 ns, narrow NMOS for leakage} 1220 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2560 0 0 {name=MP29 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2590 0 1 {name=l259 lab=p1b}
C {devices/lab_pin.sym} 1580 2560 0 0 {name=l260 lab=p1b_m2}
C {devices/lab_pin.sym} 1620 2530 0 1 {name=l261 lab=vdd}
C {devices/lab_pin.sym} 1620 2560 0 1 {name=l262 lab=vdd}
T {W=0.84/2: 0.3 pF in about 2 ns, narrow NMOS for leakage} 1540 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 2560 0 0 {name=MN30 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 2530 0 1 {name=l263 lab=p2_m}
C {devices/lab_pin.sym} 1900 2560 0 0 {name=l264 lab=f2}
C {devices/lab_pin.sym} 1940 2590 0 1 {name=l265 lab=vss}
C {devices/lab_pin.sym} 1940 2560 0 1 {name=l266 lab=vss}
T {W=0.42/0.84: predriver} 1860 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 2560 0 0 {name=MP30 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 2590 0 1 {name=l267 lab=p2_m}
C {devices/lab_pin.sym} 2220 2560 0 0 {name=l268 lab=f2}
C {devices/lab_pin.sym} 2260 2530 0 1 {name=l269 lab=vdd}
C {devices/lab_pin.sym} 2260 2560 0 1 {name=l270 lab=vdd}
T {W=0.42/0.84: predriver} 2180 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2880 0 0 {name=MN31 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2850 0 1 {name=l271 lab=p2}
C {devices/lab_pin.sym} -20 2880 0 0 {name=l272 lab=p2_m}
C {devices/lab_pin.sym} 20 2910 0 1 {name=l273 lab=vss}
C {devices/lab_pin.sym} 20 2880 0 1 {name=l274 lab=vss}
T {W=0.84/2: 0.3 pF in about 2 ns, narrow NMOS for leakage} -60 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 2880 0 0 {name=MP31 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 2910 0 1 {name=l275 lab=p2}
C {devices/lab_pin.sym} 300 2880 0 0 {name=l276 lab=p2_m}
C {devices/lab_pin.sym} 340 2850 0 1 {name=l277 lab=vdd}
C {devices/lab_pin.sym} 340 2880 0 1 {name=l278 lab=vdd}
T {W=0.84/2: 0.3 pF in about 2 ns, narrow NMOS for leakage} 260 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 2880 0 0 {name=MN32 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 2850 0 1 {name=l279 lab=p2b_m1}
C {devices/lab_pin.sym} 620 2880 0 0 {name=l280 lab=f2}
C {devices/lab_pin.sym} 660 2910 0 1 {name=l281 lab=vss}
C {devices/lab_pin.sym} 660 2880 0 1 {name=l282 lab=vss}
T {W=0.42/0.84: predriver} 580 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 2880 0 0 {name=MP32 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2910 0 1 {name=l283 lab=p2b_m1}
C {devices/lab_pin.sym} 940 2880 0 0 {name=l284 lab=f2}
C {devices/lab_pin.sym} 980 2850 0 1 {name=l285 lab=vdd}
C {devices/lab_pin.sym} 980 2880 0 1 {name=l286 lab=vdd}
T {W=0.42/0.84: predriver} 900 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2880 0 0 {name=MN33 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 2850 0 1 {name=l287 lab=p2b_m2}
C {devices/lab_pin.sym} 1260 2880 0 0 {name=l288 lab=p2b_m1}
C {devices/lab_pin.sym} 1300 2910 0 1 {name=l289 lab=vss}
C {devices/lab_pin.sym} 1300 2880 0 1 {name=l290 lab=vss}
T {W=0.42/0.84: predriver} 1220 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2880 0 0 {name=MP33 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2910 0 1 {name=l291 lab=p2b_m2}
C {devices/lab_pin.sym} 1580 2880 0 0 {name=l292 lab=p2b_m1}
C {devices/lab_pin.sym} 1620 2850 0 1 {name=l293 lab=vdd}
C {devices/lab_pin.sym} 1620 2880 0 1 {name=l294 lab=vdd}
T {W=0.42/0.84: predriver} 1540 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 2880 0 0 {name=MN34 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 2850 0 1 {name=l295 lab=p2b}
C {devices/lab_pin.sym} 1900 2880 0 0 {name=l296 lab=p2b_m2}
C {devices/lab_pin.sym} 1940 2910 0 1 {name=l297 lab=vss}
C {devices/lab_pin.sym} 1940 2880 0 1 {name=l298 lab=vss}
T {W=0.84/2: 0.3 pF in about 2 ns, narrow NMOS for leakage} 1860 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 2880 0 0 {name=MP34 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 2910 0 1 {name=l299 lab=p2b}
C {devices/lab_pin.sym} 2220 2880 0 0 {name=l300 lab=p2b_m2}
C {devices/lab_pin.sym} 2260 2850 0 1 {name=l301 lab=vdd}
C {devices/lab_pin.sym} 2260 2880 0 1 {name=l302 lab=vdd}
T {W=0.84/2: 0.3 pF in about 2 ns, narrow NMOS for leakage} 2180 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3200 0 0 {name=MN35 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3170 0 1 {name=l303 lab=p1d_m}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l304 lab=k1}
C {devices/lab_pin.sym} 20 3230 0 1 {name=l305 lab=vss}
C {devices/lab_pin.sym} 20 3200 0 1 {name=l306 lab=vss}
T {W=0.42/0.84: predriver} -60 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 3200 0 0 {name=MP35 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 3230 0 1 {name=l307 lab=p1d_m}
C {devices/lab_pin.sym} 300 3200 0 0 {name=l308 lab=k1}
C {devices/lab_pin.sym} 340 3170 0 1 {name=l309 lab=vdd}
C {devices/lab_pin.sym} 340 3200 0 1 {name=l310 lab=vdd}
T {W=0.42/0.84: predriver} 260 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 3200 0 0 {name=MN36 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 3170 0 1 {name=l311 lab=p1d}
C {devices/lab_pin.sym} 620 3200 0 0 {name=l312 lab=p1d_m}
C {devices/lab_pin.sym} 660 3230 0 1 {name=l313 lab=vss}
C {devices/lab_pin.sym} 660 3200 0 1 {name=l314 lab=vss}
T {W=0.84/2: 0.3 pF in about 2 ns, narrow NMOS for leakage} 580 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 3200 0 0 {name=MP36 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 3230 0 1 {name=l315 lab=p1d}
C {devices/lab_pin.sym} 940 3200 0 0 {name=l316 lab=p1d_m}
C {devices/lab_pin.sym} 980 3170 0 1 {name=l317 lab=vdd}
C {devices/lab_pin.sym} 980 3200 0 1 {name=l318 lab=vdd}
T {W=0.84/2: 0.3 pF in about 2 ns, narrow NMOS for leakage} 900 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 3200 0 0 {name=MN37 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 3170 0 1 {name=l319 lab=p1db_m1}
C {devices/lab_pin.sym} 1260 3200 0 0 {name=l320 lab=k1}
C {devices/lab_pin.sym} 1300 3230 0 1 {name=l321 lab=vss}
C {devices/lab_pin.sym} 1300 3200 0 1 {name=l322 lab=vss}
T {W=0.42/0.84: predriver} 1220 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3200 0 0 {name=MP37 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 3230 0 1 {name=l323 lab=p1db_m1}
C {devices/lab_pin.sym} 1580 3200 0 0 {name=l324 lab=k1}
C {devices/lab_pin.sym} 1620 3170 0 1 {name=l325 lab=vdd}
C {devices/lab_pin.sym} 1620 3200 0 1 {name=l326 lab=vdd}
T {W=0.42/0.84: predriver} 1540 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 3200 0 0 {name=MN38 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 3170 0 1 {name=l327 lab=p1db_m2}
C {devices/lab_pin.sym} 1900 3200 0 0 {name=l328 lab=p1db_m1}
C {devices/lab_pin.sym} 1940 3230 0 1 {name=l329 lab=vss}
C {devices/lab_pin.sym} 1940 3200 0 1 {name=l330 lab=vss}
T {W=0.42/0.84: predriver} 1860 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 3200 0 0 {name=MP38 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 3230 0 1 {name=l331 lab=p1db_m2}
C {devices/lab_pin.sym} 2220 3200 0 0 {name=l332 lab=p1db_m1}
C {devices/lab_pin.sym} 2260 3170 0 1 {name=l333 lab=vdd}
C {devices/lab_pin.sym} 2260 3200 0 1 {name=l334 lab=vdd}
T {W=0.42/0.84: predriver} 2180 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3520 0 0 {name=MN39 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3490 0 1 {name=l335 lab=p1db}
C {devices/lab_pin.sym} -20 3520 0 0 {name=l336 lab=p1db_m2}
C {devices/lab_pin.sym} 20 3550 0 1 {name=l337 lab=vss}
C {devices/lab_pin.sym} 20 3520 0 1 {name=l338 lab=vss}
T {W=0.84/2: 0.3 pF in about 2 ns, narrow NMOS for leakage} -60 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 3520 0 0 {name=MP39 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 3550 0 1 {name=l339 lab=p1db}
C {devices/lab_pin.sym} 300 3520 0 0 {name=l340 lab=p1db_m2}
C {devices/lab_pin.sym} 340 3490 0 1 {name=l341 lab=vdd}
C {devices/lab_pin.sym} 340 3520 0 1 {name=l342 lab=vdd}
T {W=0.84/2: 0.3 pF in about 2 ns, narrow NMOS for leakage} 260 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 3520 0 0 {name=MN40 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 3490 0 1 {name=l343 lab=p2d_m}
C {devices/lab_pin.sym} 620 3520 0 0 {name=l344 lab=k2}
C {devices/lab_pin.sym} 660 3550 0 1 {name=l345 lab=vss}
C {devices/lab_pin.sym} 660 3520 0 1 {name=l346 lab=vss}
T {W=0.42/0.84: predriver} 580 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 3520 0 0 {name=MP40 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 3550 0 1 {name=l347 lab=p2d_m}
C {devices/lab_pin.sym} 940 3520 0 0 {name=l348 lab=k2}
C {devices/lab_pin.sym} 980 3490 0 1 {name=l349 lab=vdd}
C {devices/lab_pin.sym} 980 3520 0 1 {name=l350 lab=vdd}
T {W=0.42/0.84: predriver} 900 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 3520 0 0 {name=MN41 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 3490 0 1 {name=l351 lab=p2d}
C {devices/lab_pin.sym} 1260 3520 0 0 {name=l352 lab=p2d_m}
C {devices/lab_pin.sym} 1300 3550 0 1 {name=l353 lab=vss}
C {devices/lab_pin.sym} 1300 3520 0 1 {name=l354 lab=vss}
T {W=0.84/2: 0.3 pF in about 2 ns, narrow NMOS for leakage} 1220 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3520 0 0 {name=MP41 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 3550 0 1 {name=l355 lab=p2d}
C {devices/lab_pin.sym} 1580 3520 0 0 {name=l356 lab=p2d_m}
C {devices/lab_pin.sym} 1620 3490 0 1 {name=l357 lab=vdd}
C {devices/lab_pin.sym} 1620 3520 0 1 {name=l358 lab=vdd}
T {W=0.84/2: 0.3 pF in about 2 ns, narrow NMOS for leakage} 1540 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 3520 0 0 {name=MN42 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 3490 0 1 {name=l359 lab=p2db_m1}
C {devices/lab_pin.sym} 1900 3520 0 0 {name=l360 lab=k2}
C {devices/lab_pin.sym} 1940 3550 0 1 {name=l361 lab=vss}
C {devices/lab_pin.sym} 1940 3520 0 1 {name=l362 lab=vss}
T {W=0.42/0.84: predriver} 1860 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 3520 0 0 {name=MP42 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 3550 0 1 {name=l363 lab=p2db_m1}
C {devices/lab_pin.sym} 2220 3520 0 0 {name=l364 lab=k2}
C {devices/lab_pin.sym} 2260 3490 0 1 {name=l365 lab=vdd}
C {devices/lab_pin.sym} 2260 3520 0 1 {name=l366 lab=vdd}
T {W=0.42/0.84: predriver} 2180 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3840 0 0 {name=MN43 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3810 0 1 {name=l367 lab=p2db_m2}
C {devices/lab_pin.sym} -20 3840 0 0 {name=l368 lab=p2db_m1}
C {devices/lab_pin.sym} 20 3870 0 1 {name=l369 lab=vss}
C {devices/lab_pin.sym} 20 3840 0 1 {name=l370 lab=vss}
T {W=0.42/0.84: predriver} -60 3900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 3840 0 0 {name=MP43 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 3870 0 1 {name=l371 lab=p2db_m2}
C {devices/lab_pin.sym} 300 3840 0 0 {name=l372 lab=p2db_m1}
C {devices/lab_pin.sym} 340 3810 0 1 {name=l373 lab=vdd}
C {devices/lab_pin.sym} 340 3840 0 1 {name=l374 lab=vdd}
T {W=0.42/0.84: predriver} 260 3900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 3840 0 0 {name=MN44 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 3810 0 1 {name=l375 lab=p2db}
C {devices/lab_pin.sym} 620 3840 0 0 {name=l376 lab=p2db_m2}
C {devices/lab_pin.sym} 660 3870 0 1 {name=l377 lab=vss}
C {devices/lab_pin.sym} 660 3840 0 1 {name=l378 lab=vss}
T {W=0.84/2: 0.3 pF in about 2 ns, narrow NMOS for leakage} 580 3900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 3840 0 0 {name=MP44 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 3870 0 1 {name=l379 lab=p2db}
C {devices/lab_pin.sym} 940 3840 0 0 {name=l380 lab=p2db_m2}
C {devices/lab_pin.sym} 980 3810 0 1 {name=l381 lab=vdd}
C {devices/lab_pin.sym} 980 3840 0 1 {name=l382 lab=vdd}
T {W=0.84/2: 0.3 pF in about 2 ns, narrow NMOS for leakage} 900 3900 0 0 0.2 0.2 {}
C {devices/capa.sym} 1280 3840 0 0 {name=Cw1 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1280 3810 0 1 {name=l383 lab=clka}
C {devices/lab_pin.sym} 1280 3870 0 1 {name=l384 lab=vss}
C {devices/capa.sym} 1600 3840 0 0 {name=Cw2 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1600 3810 0 1 {name=l385 lab=clkb}
C {devices/lab_pin.sym} 1600 3870 0 1 {name=l386 lab=vss}
C {devices/capa.sym} 1920 3840 0 0 {name=Cw3 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1920 3810 0 1 {name=l387 lab=f1}
C {devices/lab_pin.sym} 1920 3870 0 1 {name=l388 lab=vss}
C {devices/capa.sym} 2240 3840 0 0 {name=Cw4 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 2240 3810 0 1 {name=l389 lab=f1_a}
C {devices/lab_pin.sym} 2240 3870 0 1 {name=l390 lab=vss}
C {devices/capa.sym} 0 4160 0 0 {name=Cw5 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 0 4130 0 1 {name=l391 lab=f1_rc}
C {devices/lab_pin.sym} 0 4190 0 1 {name=l392 lab=vss}
C {devices/capa.sym} 320 4160 0 0 {name=Cw6 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 320 4130 0 1 {name=l393 lab=f2}
C {devices/lab_pin.sym} 320 4190 0 1 {name=l394 lab=vss}
C {devices/capa.sym} 640 4160 0 0 {name=Cw7 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 640 4130 0 1 {name=l395 lab=f2_a}
C {devices/lab_pin.sym} 640 4190 0 1 {name=l396 lab=vss}
C {devices/capa.sym} 960 4160 0 0 {name=Cw8 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 960 4130 0 1 {name=l397 lab=f2_rc}
C {devices/lab_pin.sym} 960 4190 0 1 {name=l398 lab=vss}
C {devices/capa.sym} 1280 4160 0 0 {name=Cw9 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1280 4130 0 1 {name=l399 lab=g1}
C {devices/lab_pin.sym} 1280 4190 0 1 {name=l400 lab=vss}
C {devices/capa.sym} 1600 4160 0 0 {name=Cw10 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1600 4130 0 1 {name=l401 lab=g1_a}
C {devices/lab_pin.sym} 1600 4190 0 1 {name=l402 lab=vss}
C {devices/capa.sym} 1920 4160 0 0 {name=Cw11 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1920 4130 0 1 {name=l403 lab=g1_rc}
C {devices/lab_pin.sym} 1920 4190 0 1 {name=l404 lab=vss}
C {devices/capa.sym} 2240 4160 0 0 {name=Cw12 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 2240 4130 0 1 {name=l405 lab=g2}
C {devices/lab_pin.sym} 2240 4190 0 1 {name=l406 lab=vss}
C {devices/capa.sym} 0 4480 0 0 {name=Cw13 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 0 4450 0 1 {name=l407 lab=g2_a}
C {devices/lab_pin.sym} 0 4510 0 1 {name=l408 lab=vss}
C {devices/capa.sym} 320 4480 0 0 {name=Cw14 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 320 4450 0 1 {name=l409 lab=g2_rc}
C {devices/lab_pin.sym} 320 4510 0 1 {name=l410 lab=vss}
C {devices/capa.sym} 640 4480 0 0 {name=Cw15 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 640 4450 0 1 {name=l411 lab=h1}
C {devices/lab_pin.sym} 640 4510 0 1 {name=l412 lab=vss}
C {devices/capa.sym} 960 4480 0 0 {name=Cw16 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 960 4450 0 1 {name=l413 lab=h1_a}
C {devices/lab_pin.sym} 960 4510 0 1 {name=l414 lab=vss}
C {devices/capa.sym} 1280 4480 0 0 {name=Cw17 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1280 4450 0 1 {name=l415 lab=h1_rc}
C {devices/lab_pin.sym} 1280 4510 0 1 {name=l416 lab=vss}
C {devices/capa.sym} 1600 4480 0 0 {name=Cw18 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1600 4450 0 1 {name=l417 lab=h2}
C {devices/lab_pin.sym} 1600 4510 0 1 {name=l418 lab=vss}
C {devices/capa.sym} 1920 4480 0 0 {name=Cw19 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1920 4450 0 1 {name=l419 lab=h2_a}
C {devices/lab_pin.sym} 1920 4510 0 1 {name=l420 lab=vss}
C {devices/capa.sym} 2240 4480 0 0 {name=Cw20 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 2240 4450 0 1 {name=l421 lab=h2_rc}
C {devices/lab_pin.sym} 2240 4510 0 1 {name=l422 lab=vss}
C {devices/capa.sym} 0 4800 0 0 {name=Cw21 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 0 4770 0 1 {name=l423 lab=k1}
C {devices/lab_pin.sym} 0 4830 0 1 {name=l424 lab=vss}
C {devices/capa.sym} 320 4800 0 0 {name=Cw22 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 320 4770 0 1 {name=l425 lab=k1_s1}
C {devices/lab_pin.sym} 320 4830 0 1 {name=l426 lab=vss}
C {devices/capa.sym} 640 4800 0 0 {name=Cw23 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 640 4770 0 1 {name=l427 lab=k2}
C {devices/lab_pin.sym} 640 4830 0 1 {name=l428 lab=vss}
C {devices/capa.sym} 960 4800 0 0 {name=Cw24 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 960 4770 0 1 {name=l429 lab=k2_s1}
C {devices/lab_pin.sym} 960 4830 0 1 {name=l430 lab=vss}
C {devices/capa.sym} 1280 4800 0 0 {name=Cw25 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1280 4770 0 1 {name=l431 lab=n1}
C {devices/lab_pin.sym} 1280 4830 0 1 {name=l432 lab=vss}
C {devices/capa.sym} 1600 4800 0 0 {name=Cw26 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1600 4770 0 1 {name=l433 lab=n1_s1}
C {devices/lab_pin.sym} 1600 4830 0 1 {name=l434 lab=vss}
C {devices/capa.sym} 1920 4800 0 0 {name=Cw27 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1920 4770 0 1 {name=l435 lab=n1_s2}
C {devices/lab_pin.sym} 1920 4830 0 1 {name=l436 lab=vss}
C {devices/capa.sym} 2240 4800 0 0 {name=Cw28 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 2240 4770 0 1 {name=l437 lab=n2}
C {devices/lab_pin.sym} 2240 4830 0 1 {name=l438 lab=vss}
C {devices/capa.sym} 0 5120 0 0 {name=Cw29 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 0 5090 0 1 {name=l439 lab=n2_s1}
C {devices/lab_pin.sym} 0 5150 0 1 {name=l440 lab=vss}
C {devices/capa.sym} 320 5120 0 0 {name=Cw30 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 320 5090 0 1 {name=l441 lab=n2_s2}
C {devices/lab_pin.sym} 320 5150 0 1 {name=l442 lab=vss}
C {devices/capa.sym} 640 5120 0 0 {name=Cw31 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 640 5090 0 1 {name=l443 lab=p1_m}
C {devices/lab_pin.sym} 640 5150 0 1 {name=l444 lab=vss}
C {devices/capa.sym} 960 5120 0 0 {name=Cw32 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 960 5090 0 1 {name=l445 lab=p1b_m1}
C {devices/lab_pin.sym} 960 5150 0 1 {name=l446 lab=vss}
C {devices/capa.sym} 1280 5120 0 0 {name=Cw33 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1280 5090 0 1 {name=l447 lab=p1b_m2}
C {devices/lab_pin.sym} 1280 5150 0 1 {name=l448 lab=vss}
C {devices/capa.sym} 1600 5120 0 0 {name=Cw34 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1600 5090 0 1 {name=l449 lab=p1d_m}
C {devices/lab_pin.sym} 1600 5150 0 1 {name=l450 lab=vss}
C {devices/capa.sym} 1920 5120 0 0 {name=Cw35 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1920 5090 0 1 {name=l451 lab=p1db_m1}
C {devices/lab_pin.sym} 1920 5150 0 1 {name=l452 lab=vss}
C {devices/capa.sym} 2240 5120 0 0 {name=Cw36 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 2240 5090 0 1 {name=l453 lab=p1db_m2}
C {devices/lab_pin.sym} 2240 5150 0 1 {name=l454 lab=vss}
C {devices/capa.sym} 0 5440 0 0 {name=Cw37 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 0 5410 0 1 {name=l455 lab=p2_m}
C {devices/lab_pin.sym} 0 5470 0 1 {name=l456 lab=vss}
C {devices/capa.sym} 320 5440 0 0 {name=Cw38 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 320 5410 0 1 {name=l457 lab=p2b_m1}
C {devices/lab_pin.sym} 320 5470 0 1 {name=l458 lab=vss}
C {devices/capa.sym} 640 5440 0 0 {name=Cw39 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 640 5410 0 1 {name=l459 lab=p2b_m2}
C {devices/lab_pin.sym} 640 5470 0 1 {name=l460 lab=vss}
C {devices/capa.sym} 960 5440 0 0 {name=Cw40 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 960 5410 0 1 {name=l461 lab=p2d_m}
C {devices/lab_pin.sym} 960 5470 0 1 {name=l462 lab=vss}
C {devices/capa.sym} 1280 5440 0 0 {name=Cw41 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1280 5410 0 1 {name=l463 lab=p2db_m1}
C {devices/lab_pin.sym} 1280 5470 0 1 {name=l464 lab=vss}
C {devices/capa.sym} 1600 5440 0 0 {name=Cw42 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1600 5410 0 1 {name=l465 lab=p2db_m2}
C {devices/lab_pin.sym} 1600 5470 0 1 {name=l466 lab=vss}
