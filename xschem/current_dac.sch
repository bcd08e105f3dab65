v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=d}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=db}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=p2d}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=p2db}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=outp}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=outn}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=ib}
T {SINK} -60 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MD L=8 W=1.5 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=md}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {W=1.5 L=8 LVT, two units: input diode, 1.625
uA a unit at Vov about 0.27 V} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MCD L=1 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=ib}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=vc}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=md}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {half of MC: holds MD at the Vds of MS, so
the ratio is 2 within 0.2%} 340 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MS L=8 W=1.5 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=src}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=ib}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {four units: 6.5 uA sink} 740 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MC L=1 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=cd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=vc}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=src}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {W=6 L=1 LVT: cascode, Vov about 50 mV for
headroom} 1140 60 0 0 0.2 0.2 {}
T {CASCODE BIAS} -60 240 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MBN L=8 W=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l17 lab=pb}
C {devices/lab_pin.sym} -20 400 0 0 {name=l18 lab=ib}
C {devices/lab_pin.sym} 20 430 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l20 lab=vss}
T {one unit: 1.625 uA into the PMOS diode} -60 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MBP L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 380 400 0 0 {name=l22 lab=pb}
C {devices/lab_pin.sym} 420 430 0 1 {name=l23 lab=pb}
C {devices/lab_pin.sym} 420 400 0 1 {name=l24 lab=vdd}
T {W=2 L=2: PMOS diode, Vov about 0.2 V} 340 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MBM L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 780 400 0 0 {name=l26 lab=pb}
C {devices/lab_pin.sym} 820 430 0 1 {name=l27 lab=vc}
C {devices/lab_pin.sym} 820 400 0 1 {name=l28 lab=vdd}
T {1.625 uA into the cascode bias diode} 740 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=MCB L=8 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l29 lab=vc}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l30 lab=vc}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l32 lab=vss}
T {W=0.42 L=8 LVT: narrow diode, vc about 1.0 V
holds src near 0.4 V} 1140 460 0 0 0.2 0.2 {}
T {STEERING} -60 640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MDN L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l33 lab=sn}
C {devices/lab_pin.sym} -20 800 0 0 {name=l34 lab=db}
C {devices/lab_pin.sym} 20 830 0 1 {name=l35 lab=cd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l36 lab=vdd}
T {W=2 L=0.35 LVT: d=1 puts the sink on the n
side. LVT, because the switch must conduct
at ss, -40 C with its source near vdd - 0.25
V} -60 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 800 0 0 {name=MDP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l37 lab=sp}
C {devices/lab_pin.sym} 380 800 0 0 {name=l38 lab=d}
C {devices/lab_pin.sym} 420 830 0 1 {name=l39 lab=cd}
C {devices/lab_pin.sym} 420 800 0 1 {name=l40 lab=vdd}
T {d=0 puts the sink on the p side} 340 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 800 0 0 {name=MON L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l41 lab=outn}
C {devices/lab_pin.sym} 780 800 0 0 {name=l42 lab=p2db}
C {devices/lab_pin.sym} 820 830 0 1 {name=l43 lab=sn}
C {devices/lab_pin.sym} 820 800 0 1 {name=l44 lab=vdd}
T {p2d: n side to outn, held off by 0.25 V of
reverse Vgs} 740 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 800 0 0 {name=MOP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l45 lab=outp}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l46 lab=p2db}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l47 lab=sp}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l48 lab=vdd}
T {p2d: p side to outp} 1140 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=MQN L=0.35 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l49 lab=pseudo}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l50 lab=p2d}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l51 lab=sn}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l52 lab=vdd}
T {W=2 L=0.35: p2d low: n side to the pseudo
load. Standard Vt blocks leakage from the
pseudo node} 1540 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=MQP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l53 lab=pseudo}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l54 lab=p2d}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l55 lab=sp}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l56 lab=vdd}
T {p2d low: p side to the pseudo load} 1940 860 0 0 0.2 0.2 {}
T {PSEUDO LOAD} -60 1040 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPL L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l58 lab=p2d}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l59 lab=pl}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l60 lab=vdd}
T {W=4 L=0.5: pseudo load switch, off while p2d
is high} -60 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MPE L=2 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l61 lab=pl}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l62 lab=pb}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l63 lab=pseudo}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l64 lab=vdd}
T {W=20 L=2: ten times MBP, in triode at 6.5
uA, so pseudo sits about 0.1 V below vdd.
Off in power-down} 340 1260 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1800 0 0 {name=Cw1 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 0 1770 0 1 {name=l65 lab=md}
C {devices/lab_pin.sym} 0 1830 0 1 {name=l66 lab=vss}
C {devices/capa.sym} 200 1800 0 0 {name=Cw2 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 200 1770 0 1 {name=l67 lab=src}
C {devices/lab_pin.sym} 200 1830 0 1 {name=l68 lab=vss}
C {devices/capa.sym} 400 1800 0 0 {name=Cw3 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 400 1770 0 1 {name=l69 lab=cd}
C {devices/lab_pin.sym} 400 1830 0 1 {name=l70 lab=vss}
C {devices/capa.sym} 600 1800 0 0 {name=Cw4 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 600 1770 0 1 {name=l71 lab=vc}
C {devices/lab_pin.sym} 600 1830 0 1 {name=l72 lab=vss}
C {devices/capa.sym} 800 1800 0 0 {name=Cw5 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 800 1770 0 1 {name=l73 lab=pb}
C {devices/lab_pin.sym} 800 1830 0 1 {name=l74 lab=vss}
C {devices/capa.sym} 1000 1800 0 0 {name=Cw6 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1000 1770 0 1 {name=l75 lab=sn}
C {devices/lab_pin.sym} 1000 1830 0 1 {name=l76 lab=vss}
C {devices/capa.sym} 1200 1800 0 0 {name=Cw7 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1200 1770 0 1 {name=l77 lab=sp}
C {devices/lab_pin.sym} 1200 1830 0 1 {name=l78 lab=vss}
C {devices/capa.sym} 1400 1800 0 0 {name=Cw8 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1400 1770 0 1 {name=l79 lab=pseudo}
C {devices/lab_pin.sym} 1400 1830 0 1 {name=l80 lab=vss}
C {devices/capa.sym} 1600 1800 0 0 {name=Cw9 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1600 1770 0 1 {name=l81 lab=pl}
C {devices/lab_pin.sym} 1600 1830 0 1 {name=l82 lab=vss}
T {WIRE LOADS} -60 1640 0 0 0.4 0.4 {}
T {Estimated routing, 5 fF on every internal net} -60 1700 0 0 0.2 0.2 {}
