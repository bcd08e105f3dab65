v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=p1}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=p1b}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=p1d}
C {devices/ipin.sym} -400 -320 0 0 {name=p8 lab=p1db}
C {devices/ipin.sym} -400 -280 0 0 {name=p9 lab=p2d}
C {devices/ipin.sym} -400 -240 0 0 {name=p10 lab=p2db}
C {devices/ipin.sym} -400 -200 0 0 {name=p11 lab=rst}
C {devices/ipin.sym} -400 -160 0 0 {name=p12 lab=ib}
C {devices/opin.sym} -400 -120 0 0 {name=p13 lab=y}
C {devices/opin.sym} -400 -80 0 0 {name=p14 lab=yb}
T {BIAS} 0 -40 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MN_bias L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 1 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 80 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 110 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 80 0 1 {name=l4 lab=vss}
T {W/L 2/2: diode for the 3.25 uA from bias_ref, one unit finger} 40 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 80 0 0 {name=MN_sink_p L=2 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 50 0 1 {name=l5 lab=sense_p}
C {devices/lab_pin.sym} 380 80 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 420 110 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 80 0 1 {name=l8 lab=vss}
T {W/L 4/2: two unit fingers, 6.5 uA out of the sense node} 440 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 80 0 0 {name=MN_pseudo_sink_p L=2 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 50 0 1 {name=l9 lab=pseudo_p}
C {devices/lab_pin.sym} 780 80 0 0 {name=l10 lab=ib}
C {devices/lab_pin.sym} 820 110 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 80 0 1 {name=l12 lab=vss}
T {W/L 4/2: two unit fingers, 6.5 uA, same as the sense sink} 840 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 80 0 0 {name=MN_sink_n L=2 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l13 lab=sense_n}
C {devices/lab_pin.sym} 1180 80 0 0 {name=l14 lab=ib}
C {devices/lab_pin.sym} 1220 110 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1220 80 0 1 {name=l16 lab=vss}
T {W/L 4/2: two unit fingers, 6.5 uA out of the sense node} 1240 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 80 0 0 {name=MN_pseudo_sink_n L=2 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 50 0 1 {name=l17 lab=pseudo_n}
C {devices/lab_pin.sym} 1580 80 0 0 {name=l18 lab=ib}
C {devices/lab_pin.sym} 1620 110 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1620 80 0 1 {name=l20 lab=vss}
T {W/L 4/2: two unit fingers, 6.5 uA, same as the sense sink} 1640 120 0 0 0.2 0.2 {}
T {INPUT STAGE} 0 360 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=R_sense_p W=0.35 L=41 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 450 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 0 510 0 1 {name=l22 lab=sense_p}
C {devices/lab_pin.sym} -20 480 0 0 {name=l23 lab=vss}
T {W/L 0.35/41, about 38 kOhm: 6.5 uA sets the node 0.25 V below vdd, 0.05 uA gives 1.9 mV} 40 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 480 0 0 {name=R_pseudo_p W=0.35 L=41 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 450 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 400 510 0 1 {name=l25 lab=pseudo_p}
C {devices/lab_pin.sym} 380 480 0 0 {name=l26 lab=vss}
T {W/L 0.35/41, about 38 kOhm: pseudo load, a copy of the sense load} 440 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 480 0 0 {name=MP_steer_p L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 510 0 1 {name=l27 lab=sense_p}
C {devices/lab_pin.sym} 780 480 0 0 {name=l28 lab=p1db}
C {devices/lab_pin.sym} 820 450 0 1 {name=l29 lab=inp}
C {devices/lab_pin.sym} 820 480 0 1 {name=l30 lab=vdd}
T {W/L 4/1: into the sense node on p1d, lvt passes 7 uA at ss -40 C, L 1 keeps ff leakage near 5 nA} 840 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 480 0 0 {name=MP_park_p L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l31 lab=pseudo_p}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l32 lab=p2db}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l33 lab=inp}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l34 lab=vdd}
T {W/L 4/1: input into the pseudo load on p2d, same as the steering switch} 1240 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 480 0 0 {name=R_sense_n W=0.35 L=41 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 450 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1600 510 0 1 {name=l36 lab=sense_n}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l37 lab=vss}
T {W/L 0.35/41, about 38 kOhm: 6.5 uA sets the node 0.25 V below vdd, 0.05 uA gives 1.9 mV} 1640 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 480 0 0 {name=R_pseudo_n W=0.35 L=41 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 450 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 2000 510 0 1 {name=l39 lab=pseudo_n}
C {devices/lab_pin.sym} 1980 480 0 0 {name=l40 lab=vss}
T {W/L 0.35/41, about 38 kOhm: pseudo load, a copy of the sense load} 2040 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 480 0 0 {name=MP_steer_n L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 510 0 1 {name=l41 lab=sense_n}
C {devices/lab_pin.sym} 2380 480 0 0 {name=l42 lab=p1db}
C {devices/lab_pin.sym} 2420 450 0 1 {name=l43 lab=inn}
C {devices/lab_pin.sym} 2420 480 0 1 {name=l44 lab=vdd}
T {W/L 4/1: into the sense node on p1d, lvt passes 7 uA at ss -40 C, L 1 keeps ff leakage near 5 nA} 2440 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 480 0 0 {name=MP_park_n L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 510 0 1 {name=l45 lab=pseudo_n}
C {devices/lab_pin.sym} 2780 480 0 0 {name=l46 lab=p2db}
C {devices/lab_pin.sym} 2820 450 0 1 {name=l47 lab=inn}
C {devices/lab_pin.sym} 2820 480 0 1 {name=l48 lab=vdd}
T {W/L 4/1: input into the pseudo load on p2d, same as the steering switch} 2840 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MP_sense_reset L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l49 lab=sense_p}
C {devices/lab_pin.sym} -20 800 0 0 {name=l50 lab=p2db}
C {devices/lab_pin.sym} 20 770 0 1 {name=l51 lab=sense_n}
C {devices/lab_pin.sym} 20 800 0 1 {name=l52 lab=vdd}
T {W/L 1/0.25: shorts the sense nodes on p2d} 40 840 0 0 0.2 0.2 {}
T {LATCH CONTROL} 0 1080 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MN_idle_1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l53 lab=idle}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l54 lab=p1d}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l56 lab=vss}
T {W/L 0.42/0.15: both steering phases low only in power-down} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MN_idle_2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l57 lab=idle}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l58 lab=p2d}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l60 lab=vss}
T {W/L 0.42/0.15: both steering phases low only in power-down} 440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MP_idle_1 L=0.25 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l61 lab=idle_stack_1}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l62 lab=p1d}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l64 lab=vdd}
T {W/L 1.5/0.25: two in series} 840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MP_idle_2 L=0.25 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l65 lab=idle}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l66 lab=p2d}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l67 lab=idle_stack_1}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l68 lab=vdd}
T {W/L 1.5/0.25: two in series} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MN_keep_1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l69 lab=keep}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l70 lab=rst}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l72 lab=vss}
T {W/L 0.42/0.15: low in reset or power-down} 1640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MN_keep_2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l73 lab=keep}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l74 lab=idle}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l76 lab=vss}
T {W/L 0.42/0.15: low in reset or power-down} 2040 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1200 0 0 {name=MP_keep_1 L=0.25 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1230 0 1 {name=l77 lab=keep_stack_1}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l78 lab=rst}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 2420 1200 0 1 {name=l80 lab=vdd}
T {W/L 1.5/0.25: two in series} 2440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1200 0 0 {name=MP_keep_2 L=0.25 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1230 0 1 {name=l81 lab=keep}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l82 lab=idle}
C {devices/lab_pin.sym} 2820 1170 0 1 {name=l83 lab=keep_stack_1}
C {devices/lab_pin.sym} 2820 1200 0 1 {name=l84 lab=vdd}
T {W/L 1.5/0.25: two in series} 2840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1520 0 0 {name=MN_stop L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1490 0 1 {name=l85 lab=stop}
C {devices/lab_pin.sym} -20 1520 0 0 {name=l86 lab=keep}
C {devices/lab_pin.sym} 20 1550 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 20 1520 0 1 {name=l88 lab=vss}
T {W/L 0.42/0.15: small gate, light load} 40 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1520 0 0 {name=MP_stop L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1550 0 1 {name=l89 lab=stop}
C {devices/lab_pin.sym} 380 1520 0 0 {name=l90 lab=keep}
C {devices/lab_pin.sym} 420 1490 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 420 1520 0 1 {name=l92 lab=vdd}
T {W/L 1/0.25: L 0.25 cuts the ff 85 C leakage about 10000 times} 440 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1520 0 0 {name=MN_latch_clock_1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1490 0 1 {name=l93 lab=strobe}
C {devices/lab_pin.sym} 780 1520 0 0 {name=l94 lab=stop}
C {devices/lab_pin.sym} 820 1550 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 820 1520 0 1 {name=l96 lab=vss}
T {W/L 0.42/0.15: strobe rises as p1 falls, held low by stop} 840 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1520 0 0 {name=MN_latch_clock_2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1490 0 1 {name=l97 lab=strobe}
C {devices/lab_pin.sym} 1180 1520 0 0 {name=l98 lab=p1}
C {devices/lab_pin.sym} 1220 1550 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1220 1520 0 1 {name=l100 lab=vss}
T {W/L 0.42/0.15: strobe rises as p1 falls, held low by stop} 1240 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1520 0 0 {name=MP_latch_clock_1 L=0.25 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1550 0 1 {name=l101 lab=latch_clock_stack_1}
C {devices/lab_pin.sym} 1580 1520 0 0 {name=l102 lab=stop}
C {devices/lab_pin.sym} 1620 1490 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 1620 1520 0 1 {name=l104 lab=vdd}
T {W/L 1.5/0.25: two in series, p1 next to the output} 1640 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1520 0 0 {name=MP_latch_clock_2 L=0.25 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1550 0 1 {name=l105 lab=strobe}
C {devices/lab_pin.sym} 1980 1520 0 0 {name=l106 lab=p1}
C {devices/lab_pin.sym} 2020 1490 0 1 {name=l107 lab=latch_clock_stack_1}
C {devices/lab_pin.sym} 2020 1520 0 1 {name=l108 lab=vdd}
T {W/L 1.5/0.25: two in series, p1 next to the output} 2040 1560 0 0 0.2 0.2 {}
T {REGENERATIVE LATCH} 0 1800 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=MN_tail L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l109 lab=tail}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l110 lab=strobe}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l112 lab=vss}
T {W/L 0.42/0.5: latch tail, on from the fall of p1} 40 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1920 0 0 {name=MN_input_p L=0.3 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1890 0 1 {name=l113 lab=cross_p}
C {devices/lab_pin.sym} 380 1920 0 0 {name=l114 lab=sense_p}
C {devices/lab_pin.sym} 420 1950 0 1 {name=l115 lab=tail}
C {devices/lab_pin.sym} 420 1920 0 1 {name=l116 lab=vss}
T {W/L 4/0.3: input pair, gates near vdd - 0.25 V, L 0.3 for matching} 440 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1920 0 0 {name=MN_regen_p L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1890 0 1 {name=l117 lab=latch_p}
C {devices/lab_pin.sym} 780 1920 0 0 {name=l118 lab=latch_n}
C {devices/lab_pin.sym} 820 1950 0 1 {name=l119 lab=cross_p}
C {devices/lab_pin.sym} 820 1920 0 1 {name=l120 lab=vss}
T {W/L 1/0.15: cross-coupled NMOS} 840 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1920 0 0 {name=MP_regen_p L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1950 0 1 {name=l121 lab=latch_p}
C {devices/lab_pin.sym} 1180 1920 0 0 {name=l122 lab=latch_n}
C {devices/lab_pin.sym} 1220 1890 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 1220 1920 0 1 {name=l124 lab=vdd}
T {W/L 1/0.25: cross-coupled PMOS, holds the decision without current} 1240 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1920 0 0 {name=MP_precharge_p L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1950 0 1 {name=l125 lab=latch_p}
C {devices/lab_pin.sym} 1580 1920 0 0 {name=l126 lab=strobe}
C {devices/lab_pin.sym} 1620 1890 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 1620 1920 0 1 {name=l128 lab=vdd}
T {W/L 1/0.25: precharge of the output while the strobe is low} 1640 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1920 0 0 {name=MP_precharge_cross_p L=0.25 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1950 0 1 {name=l129 lab=cross_p}
C {devices/lab_pin.sym} 1980 1920 0 0 {name=l130 lab=strobe}
C {devices/lab_pin.sym} 2020 1890 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 2020 1920 0 1 {name=l132 lab=vdd}
T {W/L 0.42/0.25: precharge of the inner node} 2040 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1920 0 0 {name=MN_input_n L=0.3 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1890 0 1 {name=l133 lab=cross_n}
C {devices/lab_pin.sym} 2380 1920 0 0 {name=l134 lab=sense_n}
C {devices/lab_pin.sym} 2420 1950 0 1 {name=l135 lab=tail}
C {devices/lab_pin.sym} 2420 1920 0 1 {name=l136 lab=vss}
T {W/L 4/0.3: input pair, gates near vdd - 0.25 V, L 0.3 for matching} 2440 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1920 0 0 {name=MN_regen_n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1890 0 1 {name=l137 lab=latch_n}
C {devices/lab_pin.sym} 2780 1920 0 0 {name=l138 lab=latch_p}
C {devices/lab_pin.sym} 2820 1950 0 1 {name=l139 lab=cross_n}
C {devices/lab_pin.sym} 2820 1920 0 1 {name=l140 lab=vss}
T {W/L 1/0.15: cross-coupled NMOS} 2840 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2240 0 0 {name=MP_regen_n L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l141 lab=latch_n}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l142 lab=latch_p}
C {devices/lab_pin.sym} 20 2210 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 20 2240 0 1 {name=l144 lab=vdd}
T {W/L 1/0.25: cross-coupled PMOS, holds the decision without current} 40 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2240 0 0 {name=MP_precharge_n L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2270 0 1 {name=l145 lab=latch_n}
C {devices/lab_pin.sym} 380 2240 0 0 {name=l146 lab=strobe}
C {devices/lab_pin.sym} 420 2210 0 1 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 420 2240 0 1 {name=l148 lab=vdd}
T {W/L 1/0.25: precharge of the output while the strobe is low} 440 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2240 0 0 {name=MP_precharge_cross_n L=0.25 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2270 0 1 {name=l149 lab=cross_n}
C {devices/lab_pin.sym} 780 2240 0 0 {name=l150 lab=strobe}
C {devices/lab_pin.sym} 820 2210 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 820 2240 0 1 {name=l152 lab=vdd}
T {W/L 0.42/0.25: precharge of the inner node} 840 2280 0 0 0.2 0.2 {}
T {RETIMING LATCH} 0 2520 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2640 0 0 {name=MN_set L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2610 0 1 {name=l153 lab=set}
C {devices/lab_pin.sym} -20 2640 0 0 {name=l154 lab=latch_p}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 20 2640 0 1 {name=l156 lab=vss}
T {W/L 0.42/0.15: equal load on both latch outputs} 40 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2640 0 0 {name=MP_set L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2670 0 1 {name=l157 lab=set}
C {devices/lab_pin.sym} 380 2640 0 0 {name=l158 lab=latch_p}
C {devices/lab_pin.sym} 420 2610 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 420 2640 0 1 {name=l160 lab=vdd}
T {W/L 1/0.25: equal load on both latch outputs} 440 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2640 0 0 {name=MN_clear L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2610 0 1 {name=l161 lab=clear}
C {devices/lab_pin.sym} 780 2640 0 0 {name=l162 lab=latch_n}
C {devices/lab_pin.sym} 820 2670 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 820 2640 0 1 {name=l164 lab=vss}
T {W/L 0.42/0.15: equal load on both latch outputs} 840 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2640 0 0 {name=MP_clear L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2670 0 1 {name=l165 lab=clear}
C {devices/lab_pin.sym} 1180 2640 0 0 {name=l166 lab=latch_n}
C {devices/lab_pin.sym} 1220 2610 0 1 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 1220 2640 0 1 {name=l168 lab=vdd}
T {W/L 1/0.25: equal load on both latch outputs} 1240 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2640 0 0 {name=MN_hold_1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2610 0 1 {name=l169 lab=hold}
C {devices/lab_pin.sym} 1580 2640 0 0 {name=l170 lab=clear}
C {devices/lab_pin.sym} 1620 2670 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 1620 2640 0 1 {name=l172 lab=vss}
T {W/L 0.42/0.15: NOR SR latch, y side, forced low by stop} 1640 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2640 0 0 {name=MN_hold_2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2610 0 1 {name=l173 lab=hold}
C {devices/lab_pin.sym} 1980 2640 0 0 {name=l174 lab=stop}
C {devices/lab_pin.sym} 2020 2670 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 2020 2640 0 1 {name=l176 lab=vss}
T {W/L 0.42/0.15: NOR SR latch, y side, forced low by stop} 2040 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2640 0 0 {name=MN_hold_3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 2610 0 1 {name=l177 lab=hold}
C {devices/lab_pin.sym} 2380 2640 0 0 {name=l178 lab=hold_bar}
C {devices/lab_pin.sym} 2420 2670 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 2420 2640 0 1 {name=l180 lab=vss}
T {W/L 0.42/0.15: NOR SR latch, y side, forced low by stop} 2440 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2640 0 0 {name=MP_hold_1 L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 2670 0 1 {name=l181 lab=hold_stack_1}
C {devices/lab_pin.sym} 2780 2640 0 0 {name=l182 lab=clear}
C {devices/lab_pin.sym} 2820 2610 0 1 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 2820 2640 0 1 {name=l184 lab=vdd}
T {W/L 2/0.25: three in series} 2840 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2960 0 0 {name=MP_hold_2 L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2990 0 1 {name=l185 lab=hold_stack_2}
C {devices/lab_pin.sym} -20 2960 0 0 {name=l186 lab=stop}
C {devices/lab_pin.sym} 20 2930 0 1 {name=l187 lab=hold_stack_1}
C {devices/lab_pin.sym} 20 2960 0 1 {name=l188 lab=vdd}
T {W/L 2/0.25: three in series} 40 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2960 0 0 {name=MP_hold_3 L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2990 0 1 {name=l189 lab=hold}
C {devices/lab_pin.sym} 380 2960 0 0 {name=l190 lab=hold_bar}
C {devices/lab_pin.sym} 420 2930 0 1 {name=l191 lab=hold_stack_2}
C {devices/lab_pin.sym} 420 2960 0 1 {name=l192 lab=vdd}
T {W/L 2/0.25: three in series} 440 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2960 0 0 {name=MN_hold_bar_1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2930 0 1 {name=l193 lab=hold_bar}
C {devices/lab_pin.sym} 780 2960 0 0 {name=l194 lab=set}
C {devices/lab_pin.sym} 820 2990 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 820 2960 0 1 {name=l196 lab=vss}
T {W/L 0.42/0.15: NOR SR latch, yb side} 840 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2960 0 0 {name=MN_hold_bar_2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2930 0 1 {name=l197 lab=hold_bar}
C {devices/lab_pin.sym} 1180 2960 0 0 {name=l198 lab=hold}
C {devices/lab_pin.sym} 1220 2990 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 1220 2960 0 1 {name=l200 lab=vss}
T {W/L 0.42/0.15: NOR SR latch, yb side} 1240 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2960 0 0 {name=MP_hold_bar_1 L=0.25 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2990 0 1 {name=l201 lab=hold_bar_stack_1}
C {devices/lab_pin.sym} 1580 2960 0 0 {name=l202 lab=set}
C {devices/lab_pin.sym} 1620 2930 0 1 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 1620 2960 0 1 {name=l204 lab=vdd}
T {W/L 1.5/0.25: two in series} 1640 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2960 0 0 {name=MP_hold_bar_2 L=0.25 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2990 0 1 {name=l205 lab=hold_bar}
C {devices/lab_pin.sym} 1980 2960 0 0 {name=l206 lab=hold}
C {devices/lab_pin.sym} 2020 2930 0 1 {name=l207 lab=hold_bar_stack_1}
C {devices/lab_pin.sym} 2020 2960 0 1 {name=l208 lab=vdd}
T {W/L 1.5/0.25: two in series} 2040 3000 0 0 0.2 0.2 {}
T {OUTPUTS} 0 3240 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3360 0 0 {name=MN_y_out L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3330 0 1 {name=l209 lab=y}
C {devices/lab_pin.sym} -20 3360 0 0 {name=l210 lab=hold_bar}
C {devices/lab_pin.sym} 20 3390 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 20 3360 0 1 {name=l212 lab=vss}
T {W/L 1/0.15: full swing into the DAC switches and a flip-flop} 40 3400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3360 0 0 {name=MP_y_out L=0.25 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 3390 0 1 {name=l213 lab=y}
C {devices/lab_pin.sym} 380 3360 0 0 {name=l214 lab=hold_bar}
C {devices/lab_pin.sym} 420 3330 0 1 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 420 3360 0 1 {name=l216 lab=vdd}
T {W/L 2.5/0.25: L 0.25 for leakage} 440 3400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3360 0 0 {name=MN_yb_out L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 3330 0 1 {name=l217 lab=yb}
C {devices/lab_pin.sym} 780 3360 0 0 {name=l218 lab=hold}
C {devices/lab_pin.sym} 820 3390 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 820 3360 0 1 {name=l220 lab=vss}
T {W/L 1/0.15: full swing into the DAC switches and a flip-flop} 840 3400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3360 0 0 {name=MP_yb_out L=0.25 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3390 0 1 {name=l221 lab=yb}
C {devices/lab_pin.sym} 1180 3360 0 0 {name=l222 lab=hold}
C {devices/lab_pin.sym} 1220 3330 0 1 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 1220 3360 0 1 {name=l224 lab=vdd}
T {W/L 2.5/0.25: L 0.25 for leakage} 1240 3400 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS} 0 3640 0 0 0.5 0.5 {}
C {devices/capa.sym} 0 3760 0 0 {name=CW1 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 0 3730 0 1 {name=l225 lab=clear}
C {devices/lab_pin.sym} 0 3790 0 1 {name=l226 lab=vss}
C {devices/capa.sym} 400 3760 0 0 {name=CW2 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 400 3730 0 1 {name=l227 lab=cross_n}
C {devices/lab_pin.sym} 400 3790 0 1 {name=l228 lab=vss}
C {devices/capa.sym} 800 3760 0 0 {name=CW3 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 800 3730 0 1 {name=l229 lab=cross_p}
C {devices/lab_pin.sym} 800 3790 0 1 {name=l230 lab=vss}
C {devices/capa.sym} 1200 3760 0 0 {name=CW4 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1200 3730 0 1 {name=l231 lab=hold}
C {devices/lab_pin.sym} 1200 3790 0 1 {name=l232 lab=vss}
C {devices/capa.sym} 1600 3760 0 0 {name=CW5 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1600 3730 0 1 {name=l233 lab=hold_bar}
C {devices/lab_pin.sym} 1600 3790 0 1 {name=l234 lab=vss}
C {devices/capa.sym} 2000 3760 0 0 {name=CW6 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 2000 3730 0 1 {name=l235 lab=hold_bar_stack_1}
C {devices/lab_pin.sym} 2000 3790 0 1 {name=l236 lab=vss}
C {devices/capa.sym} 2400 3760 0 0 {name=CW7 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 2400 3730 0 1 {name=l237 lab=hold_stack_1}
C {devices/lab_pin.sym} 2400 3790 0 1 {name=l238 lab=vss}
C {devices/capa.sym} 2800 3760 0 0 {name=CW8 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 2800 3730 0 1 {name=l239 lab=hold_stack_2}
C {devices/lab_pin.sym} 2800 3790 0 1 {name=l240 lab=vss}
C {devices/capa.sym} 0 4080 0 0 {name=CW9 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 0 4050 0 1 {name=l241 lab=idle}
C {devices/lab_pin.sym} 0 4110 0 1 {name=l242 lab=vss}
C {devices/capa.sym} 400 4080 0 0 {name=CW10 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 400 4050 0 1 {name=l243 lab=idle_stack_1}
C {devices/lab_pin.sym} 400 4110 0 1 {name=l244 lab=vss}
C {devices/capa.sym} 800 4080 0 0 {name=CW11 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 800 4050 0 1 {name=l245 lab=keep}
C {devices/lab_pin.sym} 800 4110 0 1 {name=l246 lab=vss}
C {devices/capa.sym} 1200 4080 0 0 {name=CW12 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1200 4050 0 1 {name=l247 lab=keep_stack_1}
C {devices/lab_pin.sym} 1200 4110 0 1 {name=l248 lab=vss}
C {devices/capa.sym} 1600 4080 0 0 {name=CW13 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1600 4050 0 1 {name=l249 lab=latch_clock_stack_1}
C {devices/lab_pin.sym} 1600 4110 0 1 {name=l250 lab=vss}
C {devices/capa.sym} 2000 4080 0 0 {name=CW14 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 2000 4050 0 1 {name=l251 lab=latch_n}
C {devices/lab_pin.sym} 2000 4110 0 1 {name=l252 lab=vss}
C {devices/capa.sym} 2400 4080 0 0 {name=CW15 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 2400 4050 0 1 {name=l253 lab=latch_p}
C {devices/lab_pin.sym} 2400 4110 0 1 {name=l254 lab=vss}
C {devices/capa.sym} 2800 4080 0 0 {name=CW16 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 2800 4050 0 1 {name=l255 lab=pseudo_n}
C {devices/lab_pin.sym} 2800 4110 0 1 {name=l256 lab=vss}
C {devices/capa.sym} 0 4400 0 0 {name=CW17 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 0 4370 0 1 {name=l257 lab=pseudo_p}
C {devices/lab_pin.sym} 0 4430 0 1 {name=l258 lab=vss}
C {devices/capa.sym} 400 4400 0 0 {name=CW18 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 400 4370 0 1 {name=l259 lab=sense_n}
C {devices/lab_pin.sym} 400 4430 0 1 {name=l260 lab=vss}
C {devices/capa.sym} 800 4400 0 0 {name=CW19 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 800 4370 0 1 {name=l261 lab=sense_p}
C {devices/lab_pin.sym} 800 4430 0 1 {name=l262 lab=vss}
C {devices/capa.sym} 1200 4400 0 0 {name=CW20 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1200 4370 0 1 {name=l263 lab=set}
C {devices/lab_pin.sym} 1200 4430 0 1 {name=l264 lab=vss}
C {devices/capa.sym} 1600 4400 0 0 {name=CW21 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1600 4370 0 1 {name=l265 lab=stop}
C {devices/lab_pin.sym} 1600 4430 0 1 {name=l266 lab=vss}
C {devices/capa.sym} 2000 4400 0 0 {name=CW22 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 2000 4370 0 1 {name=l267 lab=strobe}
C {devices/lab_pin.sym} 2000 4430 0 1 {name=l268 lab=vss}
C {devices/capa.sym} 2400 4400 0 0 {name=CW23 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 2400 4370 0 1 {name=l269 lab=tail}
C {devices/lab_pin.sym} 2400 4430 0 1 {name=l270 lab=vss}
