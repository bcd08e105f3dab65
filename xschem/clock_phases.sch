v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=pd}
C {devices/opin.sym} -400 -440 0 0 {name=p5 lab=p1}
C {devices/opin.sym} -400 -400 0 0 {name=p6 lab=p1b}
C {devices/opin.sym} -400 -360 0 0 {name=p7 lab=p2}
C {devices/opin.sym} -400 -320 0 0 {name=p8 lab=p2b}
C {devices/opin.sym} -400 -280 0 0 {name=p9 lab=p1d}
C {devices/opin.sym} -400 -240 0 0 {name=p10 lab=p1db}
C {devices/opin.sym} -400 -200 0 0 {name=p11 lab=p2d}
C {devices/opin.sym} -400 -160 0 0 {name=p12 lab=p2db}
T {INPUTS} 0 -40 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MN_pd_bar L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 1 {name=l1 lab=power_up}
C {devices/lab_pin.sym} -20 80 0 0 {name=l2 lab=pd}
C {devices/lab_pin.sym} 20 110 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 80 0 1 {name=l4 lab=vss}
T {W/L 0.42/0.15: small gate, light load} 40 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 80 0 0 {name=MP_pd_bar L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 110 0 1 {name=l5 lab=power_up}
C {devices/lab_pin.sym} 380 80 0 0 {name=l6 lab=pd}
C {devices/lab_pin.sym} 420 50 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 420 80 0 1 {name=l8 lab=vdd}
T {W/L 1/0.25: L 0.25 cuts the ff 85 C leakage about 10000 times} 440 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 80 0 0 {name=MN_pd_buffer L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 50 0 1 {name=l9 lab=power_down}
C {devices/lab_pin.sym} 780 80 0 0 {name=l10 lab=power_up}
C {devices/lab_pin.sym} 820 110 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 80 0 1 {name=l12 lab=vss}
T {W/L 0.42/0.15: small gate, light load} 840 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 80 0 0 {name=MP_pd_buffer L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 110 0 1 {name=l13 lab=power_down}
C {devices/lab_pin.sym} 1180 80 0 0 {name=l14 lab=power_up}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1220 80 0 1 {name=l16 lab=vdd}
T {W/L 1/0.25: L 0.25 cuts the ff 85 C leakage about 10000 times} 1240 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 80 0 0 {name=MN_clock_gate_1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 50 0 1 {name=l17 lab=clock_bar}
C {devices/lab_pin.sym} 1580 80 0 0 {name=l18 lab=power_down}
C {devices/lab_pin.sym} 1620 110 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1620 80 0 1 {name=l20 lab=vss}
T {W/L 0.42/0.15: NOR2, pd gates the clock} 1640 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 80 0 0 {name=MN_clock_gate_2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 50 0 1 {name=l21 lab=clock_bar}
C {devices/lab_pin.sym} 1980 80 0 0 {name=l22 lab=clk}
C {devices/lab_pin.sym} 2020 110 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2020 80 0 1 {name=l24 lab=vss}
T {W/L 0.42/0.15: NOR2, pd gates the clock} 2040 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 80 0 0 {name=MP_clock_gate_1 L=0.25 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 110 0 1 {name=l25 lab=clock_gate_stack_1}
C {devices/lab_pin.sym} 2380 80 0 0 {name=l26 lab=power_down}
C {devices/lab_pin.sym} 2420 50 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 2420 80 0 1 {name=l28 lab=vdd}
T {W/L 1.5/0.25: pd on the top PMOS, so a running clk moves no node in power-down} 2440 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 80 0 0 {name=MP_clock_gate_2 L=0.25 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 110 0 1 {name=l29 lab=clock_bar}
C {devices/lab_pin.sym} 2780 80 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 2820 50 0 1 {name=l31 lab=clock_gate_stack_1}
C {devices/lab_pin.sym} 2820 80 0 1 {name=l32 lab=vdd}
T {W/L 1.5/0.25: pd on the top PMOS, so a running clk moves no node in power-down} 2840 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN_clock_buffer L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l33 lab=clock}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=clock_bar}
C {devices/lab_pin.sym} 20 430 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l36 lab=vss}
T {W/L 0.42/0.15: small gate, light load} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MP_clock_buffer L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 430 0 1 {name=l37 lab=clock}
C {devices/lab_pin.sym} 380 400 0 0 {name=l38 lab=clock_bar}
C {devices/lab_pin.sym} 420 370 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 420 400 0 1 {name=l40 lab=vdd}
T {W/L 1/0.25: L 0.25 cuts the ff 85 C leakage about 10000 times} 440 440 0 0 0.2 0.2 {}
T {NON-OVERLAPPING CORE} 0 680 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN_p1_set_1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l41 lab=p1_early}
C {devices/lab_pin.sym} -20 800 0 0 {name=l42 lab=power_down}
C {devices/lab_pin.sym} 20 830 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l44 lab=vss}
T {W/L 0.42/0.15: NOR3, p1 only after the p2 ramp has fallen} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MN_p1_set_2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l45 lab=p1_early}
C {devices/lab_pin.sym} 380 800 0 0 {name=l46 lab=clock_bar}
C {devices/lab_pin.sym} 420 830 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 420 800 0 1 {name=l48 lab=vss}
T {W/L 0.42/0.15: NOR3, p1 only after the p2 ramp has fallen} 440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MN_p1_set_3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l49 lab=p1_early}
C {devices/lab_pin.sym} 780 800 0 0 {name=l50 lab=p2_ramp}
C {devices/lab_pin.sym} 820 830 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 820 800 0 1 {name=l52 lab=vss}
T {W/L 0.42/0.15: NOR3, p1 only after the p2 ramp has fallen} 840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MP_p1_set_1 L=0.25 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l53 lab=p1_set_stack_1}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l54 lab=power_down}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l56 lab=vdd}
T {W/L 3/0.25: three in series, ramp input next to the output} 1240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=MP_p1_set_2 L=0.25 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l57 lab=p1_set_stack_2}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l58 lab=clock_bar}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l59 lab=p1_set_stack_1}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l60 lab=vdd}
T {W/L 3/0.25: three in series, ramp input next to the output} 1640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=MP_p1_set_3 L=0.25 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l61 lab=p1_early}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l62 lab=p2_ramp}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l63 lab=p1_set_stack_2}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l64 lab=vdd}
T {W/L 3/0.25: three in series, ramp input next to the output} 2040 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=MN_p2_set_1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 770 0 1 {name=l65 lab=p2_early}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l66 lab=power_down}
C {devices/lab_pin.sym} 2420 830 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l68 lab=vss}
T {W/L 0.42/0.15: NOR3, p2 only after the p1 ramp has fallen} 2440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 800 0 0 {name=MN_p2_set_2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 770 0 1 {name=l69 lab=p2_early}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l70 lab=clock}
C {devices/lab_pin.sym} 2820 830 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2820 800 0 1 {name=l72 lab=vss}
T {W/L 0.42/0.15: NOR3, p2 only after the p1 ramp has fallen} 2840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MN_p2_set_3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l73 lab=p2_early}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l74 lab=p1_ramp}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l76 lab=vss}
T {W/L 0.42/0.15: NOR3, p2 only after the p1 ramp has fallen} 40 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1120 0 0 {name=MP_p2_set_1 L=0.25 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1150 0 1 {name=l77 lab=p2_set_stack_1}
C {devices/lab_pin.sym} 380 1120 0 0 {name=l78 lab=power_down}
C {devices/lab_pin.sym} 420 1090 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 420 1120 0 1 {name=l80 lab=vdd}
T {W/L 3/0.25: three in series, ramp input next to the output} 440 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1120 0 0 {name=MP_p2_set_2 L=0.25 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1150 0 1 {name=l81 lab=p2_set_stack_2}
C {devices/lab_pin.sym} 780 1120 0 0 {name=l82 lab=clock}
C {devices/lab_pin.sym} 820 1090 0 1 {name=l83 lab=p2_set_stack_1}
C {devices/lab_pin.sym} 820 1120 0 1 {name=l84 lab=vdd}
T {W/L 3/0.25: three in series, ramp input next to the output} 840 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1120 0 0 {name=MP_p2_set_3 L=0.25 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1150 0 1 {name=l85 lab=p2_early}
C {devices/lab_pin.sym} 1180 1120 0 0 {name=l86 lab=p1_ramp}
C {devices/lab_pin.sym} 1220 1090 0 1 {name=l87 lab=p2_set_stack_2}
C {devices/lab_pin.sym} 1220 1120 0 1 {name=l88 lab=vdd}
T {W/L 3/0.25: three in series, ramp input next to the output} 1240 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1120 0 0 {name=R_p1_delay W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1090 0 1 {name=l89 lab=p1}
C {devices/lab_pin.sym} 1600 1150 0 1 {name=l90 lab=p1_ramp}
C {devices/lab_pin.sym} 1580 1120 0 0 {name=l91 lab=vss}
T {W/L 0.35/100, about 93 kOhm: sets the non-overlap gap, fed from the loaded output} 1640 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 1120 0 0 {name=MC_p1_delay L=3 W=4 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1150 0 1 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 1980 1120 0 0 {name=l93 lab=p1_ramp}
C {devices/lab_pin.sym} 2020 1090 0 1 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 2020 1120 0 1 {name=l95 lab=vdd}
T {W/L 4/3: hvt PMOS gate cap, depleted above vdd - |Vtp|, so smaller at ss on a falling ramp} 2040 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 1120 0 0 {name=R_p2_delay W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 1090 0 1 {name=l96 lab=p2}
C {devices/lab_pin.sym} 2400 1150 0 1 {name=l97 lab=p2_ramp}
C {devices/lab_pin.sym} 2380 1120 0 0 {name=l98 lab=vss}
T {W/L 0.35/100, about 93 kOhm: sets the non-overlap gap, fed from the loaded output} 2440 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2800 1120 0 0 {name=MC_p2_delay L=3 W=4 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 1150 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 2780 1120 0 0 {name=l100 lab=p2_ramp}
C {devices/lab_pin.sym} 2820 1090 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 2820 1120 0 1 {name=l102 lab=vdd}
T {W/L 4/3: hvt PMOS gate cap, depleted above vdd - |Vtp|, so smaller at ss on a falling ramp} 2840 1160 0 0 0.2 0.2 {}
T {STEERING PHASE LATCH} 0 1400 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1520 0 0 {name=MN_p2_last_reset_1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1490 0 1 {name=l103 lab=p2_last}
C {devices/lab_pin.sym} -20 1520 0 0 {name=l104 lab=power_down}
C {devices/lab_pin.sym} 20 1550 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 20 1520 0 1 {name=l106 lab=vss}
T {W/L 0.42/0.15: latch cleared by p1 rising or pd} 40 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1520 0 0 {name=MN_p2_last_reset_2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1490 0 1 {name=l107 lab=p2_last}
C {devices/lab_pin.sym} 380 1520 0 0 {name=l108 lab=p2_last_bar}
C {devices/lab_pin.sym} 420 1550 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 420 1520 0 1 {name=l110 lab=vss}
T {W/L 0.42/0.15: latch cleared by p1 rising or pd} 440 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1520 0 0 {name=MN_p2_last_reset_3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1490 0 1 {name=l111 lab=p2_last}
C {devices/lab_pin.sym} 780 1520 0 0 {name=l112 lab=p1}
C {devices/lab_pin.sym} 820 1550 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 820 1520 0 1 {name=l114 lab=vss}
T {W/L 0.42/0.15: latch cleared by p1 rising or pd} 840 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1520 0 0 {name=MP_p2_last_reset_1 L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1550 0 1 {name=l115 lab=p2_last_reset_stack_1}
C {devices/lab_pin.sym} 1180 1520 0 0 {name=l116 lab=power_down}
C {devices/lab_pin.sym} 1220 1490 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1220 1520 0 1 {name=l118 lab=vdd}
T {W/L 2/0.25: three in series} 1240 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1520 0 0 {name=MP_p2_last_reset_2 L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1550 0 1 {name=l119 lab=p2_last_reset_stack_2}
C {devices/lab_pin.sym} 1580 1520 0 0 {name=l120 lab=p2_last_bar}
C {devices/lab_pin.sym} 1620 1490 0 1 {name=l121 lab=p2_last_reset_stack_1}
C {devices/lab_pin.sym} 1620 1520 0 1 {name=l122 lab=vdd}
T {W/L 2/0.25: three in series} 1640 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1520 0 0 {name=MP_p2_last_reset_3 L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1550 0 1 {name=l123 lab=p2_last}
C {devices/lab_pin.sym} 1980 1520 0 0 {name=l124 lab=p1}
C {devices/lab_pin.sym} 2020 1490 0 1 {name=l125 lab=p2_last_reset_stack_2}
C {devices/lab_pin.sym} 2020 1520 0 1 {name=l126 lab=vdd}
T {W/L 2/0.25: three in series} 2040 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1520 0 0 {name=MN_p2_last_set_1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1490 0 1 {name=l127 lab=p2_last_bar}
C {devices/lab_pin.sym} 2380 1520 0 0 {name=l128 lab=p2_last}
C {devices/lab_pin.sym} 2420 1550 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} 2420 1520 0 1 {name=l130 lab=vss}
T {W/L 0.42/0.15: latch set by p2 rising} 2440 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1520 0 0 {name=MN_p2_last_set_2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1490 0 1 {name=l131 lab=p2_last_bar}
C {devices/lab_pin.sym} 2780 1520 0 0 {name=l132 lab=p2}
C {devices/lab_pin.sym} 2820 1550 0 1 {name=l133 lab=vss}
C {devices/lab_pin.sym} 2820 1520 0 1 {name=l134 lab=vss}
T {W/L 0.42/0.15: latch set by p2 rising} 2840 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1840 0 0 {name=MP_p2_last_set_1 L=0.25 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l135 lab=p2_last_set_stack_1}
C {devices/lab_pin.sym} -20 1840 0 0 {name=l136 lab=p2_last}
C {devices/lab_pin.sym} 20 1810 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 20 1840 0 1 {name=l138 lab=vdd}
T {W/L 1.5/0.25: two in series} 40 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1840 0 0 {name=MP_p2_last_set_2 L=0.25 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1870 0 1 {name=l139 lab=p2_last_bar}
C {devices/lab_pin.sym} 380 1840 0 0 {name=l140 lab=p2}
C {devices/lab_pin.sym} 420 1810 0 1 {name=l141 lab=p2_last_set_stack_1}
C {devices/lab_pin.sym} 420 1840 0 1 {name=l142 lab=vdd}
T {W/L 1.5/0.25: two in series} 440 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1840 0 0 {name=R_step_delay W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1810 0 1 {name=l143 lab=p2_last}
C {devices/lab_pin.sym} 800 1870 0 1 {name=l144 lab=step_ramp}
C {devices/lab_pin.sym} 780 1840 0 0 {name=l145 lab=vss}
T {W/L 0.35/40, about 37 kOhm: from a phase edge to its steering edge} 840 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 1840 0 0 {name=MC_step_fall L=3 W=2 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1870 0 1 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 1180 1840 0 0 {name=l147 lab=step_ramp}
C {devices/lab_pin.sym} 1220 1810 0 1 {name=l148 lab=vdd}
C {devices/lab_pin.sym} 1220 1840 0 1 {name=l149 lab=vdd}
T {W/L 2/3: hvt PMOS gate cap, depleted above vdd - |Vtp|, so smaller at ss on a falling ramp} 1240 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1840 0 0 {name=MC_step_rise L=3 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1810 0 1 {name=l150 lab=vss}
C {devices/lab_pin.sym} 1580 1840 0 0 {name=l151 lab=step_ramp}
C {devices/lab_pin.sym} 1620 1870 0 1 {name=l152 lab=vss}
C {devices/lab_pin.sym} 1620 1840 0 1 {name=l153 lab=vss}
T {W/L 2/3: NMOS gate cap, inverted only above Vtn, so smaller at ss on a rising ramp} 1640 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1840 0 0 {name=MN_step_square L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1810 0 1 {name=l154 lab=step_bar}
C {devices/lab_pin.sym} 1980 1840 0 0 {name=l155 lab=step_ramp}
C {devices/lab_pin.sym} 2020 1870 0 1 {name=l156 lab=vss}
C {devices/lab_pin.sym} 2020 1840 0 1 {name=l157 lab=vss}
T {W/L 0.42/0.15: small gate, light load} 2040 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1840 0 0 {name=MP_step_square L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1870 0 1 {name=l158 lab=step_bar}
C {devices/lab_pin.sym} 2380 1840 0 0 {name=l159 lab=step_ramp}
C {devices/lab_pin.sym} 2420 1810 0 1 {name=l160 lab=vdd}
C {devices/lab_pin.sym} 2420 1840 0 1 {name=l161 lab=vdd}
T {W/L 1/0.25: L 0.25 cuts the ff 85 C leakage about 10000 times} 2440 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1840 0 0 {name=MN_step_buffer L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1810 0 1 {name=l162 lab=step}
C {devices/lab_pin.sym} 2780 1840 0 0 {name=l163 lab=step_bar}
C {devices/lab_pin.sym} 2820 1870 0 1 {name=l164 lab=vss}
C {devices/lab_pin.sym} 2820 1840 0 1 {name=l165 lab=vss}
T {W/L 0.42/0.15: small gate, light load} 2840 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2160 0 0 {name=MP_step_buffer L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2190 0 1 {name=l166 lab=step}
C {devices/lab_pin.sym} -20 2160 0 0 {name=l167 lab=step_bar}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l168 lab=vdd}
C {devices/lab_pin.sym} 20 2160 0 1 {name=l169 lab=vdd}
T {W/L 1/0.25: L 0.25 cuts the ff 85 C leakage about 10000 times} 40 2200 0 0 0.2 0.2 {}
T {OVERLAPPING STEERING PHASES} 0 2440 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2560 0 0 {name=MP_p1d_select_1 L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2590 0 1 {name=l170 lab=p1d_early}
C {devices/lab_pin.sym} -20 2560 0 0 {name=l171 lab=step}
C {devices/lab_pin.sym} 20 2530 0 1 {name=l172 lab=vdd}
C {devices/lab_pin.sym} 20 2560 0 1 {name=l173 lab=vdd}
T {W/L 1/0.25: NAND2 pull-up} 40 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2560 0 0 {name=MP_p1d_select_2 L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2590 0 1 {name=l174 lab=p1d_early}
C {devices/lab_pin.sym} 380 2560 0 0 {name=l175 lab=p2d_ramp}
C {devices/lab_pin.sym} 420 2530 0 1 {name=l176 lab=vdd}
C {devices/lab_pin.sym} 420 2560 0 1 {name=l177 lab=vdd}
T {W/L 1/0.25: NAND2 pull-up} 440 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2560 0 0 {name=MN_p1d_select_1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2530 0 1 {name=l178 lab=p1d_select_stack_1}
C {devices/lab_pin.sym} 780 2560 0 0 {name=l179 lab=step}
C {devices/lab_pin.sym} 820 2590 0 1 {name=l180 lab=vss}
C {devices/lab_pin.sym} 820 2560 0 1 {name=l181 lab=vss}
T {W/L 0.84/0.15: NAND2, p1d falls one unit after p2d rises} 840 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2560 0 0 {name=MN_p1d_select_2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2530 0 1 {name=l182 lab=p1d_early}
C {devices/lab_pin.sym} 1180 2560 0 0 {name=l183 lab=p2d_ramp}
C {devices/lab_pin.sym} 1220 2590 0 1 {name=l184 lab=p1d_select_stack_1}
C {devices/lab_pin.sym} 1220 2560 0 1 {name=l185 lab=vss}
T {W/L 0.84/0.15: NAND2, p1d falls one unit after p2d rises} 1240 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2560 0 0 {name=MP_p2d_select_1 L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2590 0 1 {name=l186 lab=p2d_early}
C {devices/lab_pin.sym} 1580 2560 0 0 {name=l187 lab=step_bar}
C {devices/lab_pin.sym} 1620 2530 0 1 {name=l188 lab=vdd}
C {devices/lab_pin.sym} 1620 2560 0 1 {name=l189 lab=vdd}
T {W/L 1/0.25: NAND2 pull-up} 1640 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2560 0 0 {name=MP_p2d_select_2 L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2590 0 1 {name=l190 lab=p2d_early}
C {devices/lab_pin.sym} 1980 2560 0 0 {name=l191 lab=p1d_ramp}
C {devices/lab_pin.sym} 2020 2530 0 1 {name=l192 lab=vdd}
C {devices/lab_pin.sym} 2020 2560 0 1 {name=l193 lab=vdd}
T {W/L 1/0.25: NAND2 pull-up} 2040 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2560 0 0 {name=MN_p2d_select_1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 2530 0 1 {name=l194 lab=p2d_select_stack_1}
C {devices/lab_pin.sym} 2380 2560 0 0 {name=l195 lab=step_bar}
C {devices/lab_pin.sym} 2420 2590 0 1 {name=l196 lab=vss}
C {devices/lab_pin.sym} 2420 2560 0 1 {name=l197 lab=vss}
T {W/L 0.84/0.15: NAND2, p2d falls one unit after p1d rises} 2440 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2560 0 0 {name=MN_p2d_select_2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 2530 0 1 {name=l198 lab=p2d_early}
C {devices/lab_pin.sym} 2780 2560 0 0 {name=l199 lab=p1d_ramp}
C {devices/lab_pin.sym} 2820 2590 0 1 {name=l200 lab=p2d_select_stack_1}
C {devices/lab_pin.sym} 2820 2560 0 1 {name=l201 lab=vss}
T {W/L 0.84/0.15: NAND2, p2d falls one unit after p1d rises} 2840 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2880 0 0 {name=R_p1d_delay W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2850 0 1 {name=l202 lab=p1d_early}
C {devices/lab_pin.sym} 0 2910 0 1 {name=l203 lab=p1d_ramp}
C {devices/lab_pin.sym} -20 2880 0 0 {name=l204 lab=vss}
T {W/L 0.35/80, about 74 kOhm: sets the overlap of the steering phases} 40 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2880 0 0 {name=MC_p1d_delay L=3 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2850 0 1 {name=l205 lab=vss}
C {devices/lab_pin.sym} 380 2880 0 0 {name=l206 lab=p1d_ramp}
C {devices/lab_pin.sym} 420 2910 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 420 2880 0 1 {name=l208 lab=vss}
T {W/L 4/3: NMOS gate cap, inverted only above Vtn, so smaller at ss on a rising ramp} 440 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 2880 0 0 {name=R_p2d_delay W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 2850 0 1 {name=l209 lab=p2d_early}
C {devices/lab_pin.sym} 800 2910 0 1 {name=l210 lab=p2d_ramp}
C {devices/lab_pin.sym} 780 2880 0 0 {name=l211 lab=vss}
T {W/L 0.35/80, about 74 kOhm: sets the overlap of the steering phases} 840 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2880 0 0 {name=MC_p2d_delay L=3 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2850 0 1 {name=l212 lab=vss}
C {devices/lab_pin.sym} 1180 2880 0 0 {name=l213 lab=p2d_ramp}
C {devices/lab_pin.sym} 1220 2910 0 1 {name=l214 lab=vss}
C {devices/lab_pin.sym} 1220 2880 0 1 {name=l215 lab=vss}
T {W/L 4/3: NMOS gate cap, inverted only above Vtn, so smaller at ss on a rising ramp} 1240 2920 0 0 0.2 0.2 {}
T {OUTPUT DRIVERS} 0 3160 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3280 0 0 {name=MN_p1_drive L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3250 0 1 {name=l216 lab=p1_drive}
C {devices/lab_pin.sym} -20 3280 0 0 {name=l217 lab=p1_early}
C {devices/lab_pin.sym} 20 3310 0 1 {name=l218 lab=vss}
C {devices/lab_pin.sym} 20 3280 0 1 {name=l219 lab=vss}
T {W/L 0.84/0.15: predriver, fan-out about 4} 40 3320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3280 0 0 {name=MP_p1_drive L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 3310 0 1 {name=l220 lab=p1_drive}
C {devices/lab_pin.sym} 380 3280 0 0 {name=l221 lab=p1_early}
C {devices/lab_pin.sym} 420 3250 0 1 {name=l222 lab=vdd}
C {devices/lab_pin.sym} 420 3280 0 1 {name=l223 lab=vdd}
T {W/L 2/0.25: predriver, L 0.25 for leakage} 440 3320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3280 0 0 {name=MN_p1_bar_drive L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 3250 0 1 {name=l224 lab=p1_bar_drive}
C {devices/lab_pin.sym} 780 3280 0 0 {name=l225 lab=p1_drive}
C {devices/lab_pin.sym} 820 3310 0 1 {name=l226 lab=vss}
C {devices/lab_pin.sym} 820 3280 0 1 {name=l227 lab=vss}
T {W/L 0.84/0.15: predriver, fan-out about 4} 840 3320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3280 0 0 {name=MP_p1_bar_drive L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3310 0 1 {name=l228 lab=p1_bar_drive}
C {devices/lab_pin.sym} 1180 3280 0 0 {name=l229 lab=p1_drive}
C {devices/lab_pin.sym} 1220 3250 0 1 {name=l230 lab=vdd}
C {devices/lab_pin.sym} 1220 3280 0 1 {name=l231 lab=vdd}
T {W/L 2/0.25: predriver, L 0.25 for leakage} 1240 3320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3280 0 0 {name=MN_p1_out L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 3250 0 1 {name=l232 lab=p1}
C {devices/lab_pin.sym} 1580 3280 0 0 {name=l233 lab=p1_drive}
C {devices/lab_pin.sym} 1620 3310 0 1 {name=l234 lab=vss}
C {devices/lab_pin.sym} 1620 3280 0 1 {name=l235 lab=vss}
T {W/L 1/0.15: 0.3 pF, narrow against leakage, fall matched to the rise} 1640 3320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3280 0 0 {name=MP_p1_out L=0.25 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 3310 0 1 {name=l236 lab=p1}
C {devices/lab_pin.sym} 1980 3280 0 0 {name=l237 lab=p1_drive}
C {devices/lab_pin.sym} 2020 3250 0 1 {name=l238 lab=vdd}
C {devices/lab_pin.sym} 2020 3280 0 1 {name=l239 lab=vdd}
T {W/L 4/0.25: 0.3 pF in 1.7 ns 10-90 at tt, L 0.25 for leakage} 2040 3320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 3280 0 0 {name=MN_p1_bar_out L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 3250 0 1 {name=l240 lab=p1b}
C {devices/lab_pin.sym} 2380 3280 0 0 {name=l241 lab=p1_bar_drive}
C {devices/lab_pin.sym} 2420 3310 0 1 {name=l242 lab=vss}
C {devices/lab_pin.sym} 2420 3280 0 1 {name=l243 lab=vss}
T {W/L 1/0.15: 0.3 pF, narrow against leakage, fall matched to the rise} 2440 3320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 3280 0 0 {name=MP_p1_bar_out L=0.25 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 3310 0 1 {name=l244 lab=p1b}
C {devices/lab_pin.sym} 2780 3280 0 0 {name=l245 lab=p1_bar_drive}
C {devices/lab_pin.sym} 2820 3250 0 1 {name=l246 lab=vdd}
C {devices/lab_pin.sym} 2820 3280 0 1 {name=l247 lab=vdd}
T {W/L 4/0.25: 0.3 pF in 1.7 ns 10-90 at tt, L 0.25 for leakage} 2840 3320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3600 0 0 {name=MN_p2_drive L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3570 0 1 {name=l248 lab=p2_drive}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l249 lab=p2_early}
C {devices/lab_pin.sym} 20 3630 0 1 {name=l250 lab=vss}
C {devices/lab_pin.sym} 20 3600 0 1 {name=l251 lab=vss}
T {W/L 0.84/0.15: predriver, fan-out about 4} 40 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3600 0 0 {name=MP_p2_drive L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 3630 0 1 {name=l252 lab=p2_drive}
C {devices/lab_pin.sym} 380 3600 0 0 {name=l253 lab=p2_early}
C {devices/lab_pin.sym} 420 3570 0 1 {name=l254 lab=vdd}
C {devices/lab_pin.sym} 420 3600 0 1 {name=l255 lab=vdd}
T {W/L 2/0.25: predriver, L 0.25 for leakage} 440 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3600 0 0 {name=MN_p2_bar_drive L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 3570 0 1 {name=l256 lab=p2_bar_drive}
C {devices/lab_pin.sym} 780 3600 0 0 {name=l257 lab=p2_drive}
C {devices/lab_pin.sym} 820 3630 0 1 {name=l258 lab=vss}
C {devices/lab_pin.sym} 820 3600 0 1 {name=l259 lab=vss}
T {W/L 0.84/0.15: predriver, fan-out about 4} 840 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3600 0 0 {name=MP_p2_bar_drive L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3630 0 1 {name=l260 lab=p2_bar_drive}
C {devices/lab_pin.sym} 1180 3600 0 0 {name=l261 lab=p2_drive}
C {devices/lab_pin.sym} 1220 3570 0 1 {name=l262 lab=vdd}
C {devices/lab_pin.sym} 1220 3600 0 1 {name=l263 lab=vdd}
T {W/L 2/0.25: predriver, L 0.25 for leakage} 1240 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3600 0 0 {name=MN_p2_out L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 3570 0 1 {name=l264 lab=p2}
C {devices/lab_pin.sym} 1580 3600 0 0 {name=l265 lab=p2_drive}
C {devices/lab_pin.sym} 1620 3630 0 1 {name=l266 lab=vss}
C {devices/lab_pin.sym} 1620 3600 0 1 {name=l267 lab=vss}
T {W/L 1/0.15: 0.3 pF, narrow against leakage, fall matched to the rise} 1640 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3600 0 0 {name=MP_p2_out L=0.25 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 3630 0 1 {name=l268 lab=p2}
C {devices/lab_pin.sym} 1980 3600 0 0 {name=l269 lab=p2_drive}
C {devices/lab_pin.sym} 2020 3570 0 1 {name=l270 lab=vdd}
C {devices/lab_pin.sym} 2020 3600 0 1 {name=l271 lab=vdd}
T {W/L 4/0.25: 0.3 pF in 1.7 ns 10-90 at tt, L 0.25 for leakage} 2040 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 3600 0 0 {name=MN_p2_bar_out L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 3570 0 1 {name=l272 lab=p2b}
C {devices/lab_pin.sym} 2380 3600 0 0 {name=l273 lab=p2_bar_drive}
C {devices/lab_pin.sym} 2420 3630 0 1 {name=l274 lab=vss}
C {devices/lab_pin.sym} 2420 3600 0 1 {name=l275 lab=vss}
T {W/L 1/0.15: 0.3 pF, narrow against leakage, fall matched to the rise} 2440 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 3600 0 0 {name=MP_p2_bar_out L=0.25 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 3630 0 1 {name=l276 lab=p2b}
C {devices/lab_pin.sym} 2780 3600 0 0 {name=l277 lab=p2_bar_drive}
C {devices/lab_pin.sym} 2820 3570 0 1 {name=l278 lab=vdd}
C {devices/lab_pin.sym} 2820 3600 0 1 {name=l279 lab=vdd}
T {W/L 4/0.25: 0.3 pF in 1.7 ns 10-90 at tt, L 0.25 for leakage} 2840 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3920 0 0 {name=MP_p1d_drive_1 L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3950 0 1 {name=l280 lab=p1d_drive}
C {devices/lab_pin.sym} -20 3920 0 0 {name=l281 lab=p1d_early}
C {devices/lab_pin.sym} 20 3890 0 1 {name=l282 lab=vdd}
C {devices/lab_pin.sym} 20 3920 0 1 {name=l283 lab=vdd}
T {W/L 2/0.25: drives the output stage} 40 3960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3920 0 0 {name=MP_p1d_drive_2 L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 3950 0 1 {name=l284 lab=p1d_drive}
C {devices/lab_pin.sym} 380 3920 0 0 {name=l285 lab=power_up}
C {devices/lab_pin.sym} 420 3890 0 1 {name=l286 lab=vdd}
C {devices/lab_pin.sym} 420 3920 0 1 {name=l287 lab=vdd}
T {W/L 2/0.25: drives the output stage} 440 3960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3920 0 0 {name=MN_p1d_drive_1 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 3890 0 1 {name=l288 lab=p1d_drive_stack_1}
C {devices/lab_pin.sym} 780 3920 0 0 {name=l289 lab=p1d_early}
C {devices/lab_pin.sym} 820 3950 0 1 {name=l290 lab=vss}
C {devices/lab_pin.sym} 820 3920 0 1 {name=l291 lab=vss}
T {W/L 1.26/0.15: NAND2, pd holds the steering phase low} 840 3960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3920 0 0 {name=MN_p1d_drive_2 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3890 0 1 {name=l292 lab=p1d_drive}
C {devices/lab_pin.sym} 1180 3920 0 0 {name=l293 lab=power_up}
C {devices/lab_pin.sym} 1220 3950 0 1 {name=l294 lab=p1d_drive_stack_1}
C {devices/lab_pin.sym} 1220 3920 0 1 {name=l295 lab=vss}
T {W/L 1.26/0.15: NAND2, pd holds the steering phase low} 1240 3960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3920 0 0 {name=MN_p1d_bar_drive L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 3890 0 1 {name=l296 lab=p1d_bar_drive}
C {devices/lab_pin.sym} 1580 3920 0 0 {name=l297 lab=p1d_drive}
C {devices/lab_pin.sym} 1620 3950 0 1 {name=l298 lab=vss}
C {devices/lab_pin.sym} 1620 3920 0 1 {name=l299 lab=vss}
T {W/L 0.84/0.15: predriver, fan-out about 4} 1640 3960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3920 0 0 {name=MP_p1d_bar_drive L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 3950 0 1 {name=l300 lab=p1d_bar_drive}
C {devices/lab_pin.sym} 1980 3920 0 0 {name=l301 lab=p1d_drive}
C {devices/lab_pin.sym} 2020 3890 0 1 {name=l302 lab=vdd}
C {devices/lab_pin.sym} 2020 3920 0 1 {name=l303 lab=vdd}
T {W/L 2/0.25: predriver, L 0.25 for leakage} 2040 3960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 3920 0 0 {name=MN_p1d_out L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 3890 0 1 {name=l304 lab=p1d}
C {devices/lab_pin.sym} 2380 3920 0 0 {name=l305 lab=p1d_drive}
C {devices/lab_pin.sym} 2420 3950 0 1 {name=l306 lab=vss}
C {devices/lab_pin.sym} 2420 3920 0 1 {name=l307 lab=vss}
T {W/L 1/0.15: 0.3 pF, narrow against leakage, fall matched to the rise} 2440 3960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 3920 0 0 {name=MP_p1d_out L=0.25 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 3950 0 1 {name=l308 lab=p1d}
C {devices/lab_pin.sym} 2780 3920 0 0 {name=l309 lab=p1d_drive}
C {devices/lab_pin.sym} 2820 3890 0 1 {name=l310 lab=vdd}
C {devices/lab_pin.sym} 2820 3920 0 1 {name=l311 lab=vdd}
T {W/L 4/0.25: 0.3 pF in 1.7 ns 10-90 at tt, L 0.25 for leakage} 2840 3960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4240 0 0 {name=MN_p1d_bar_out L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4210 0 1 {name=l312 lab=p1db}
C {devices/lab_pin.sym} -20 4240 0 0 {name=l313 lab=p1d_bar_drive}
C {devices/lab_pin.sym} 20 4270 0 1 {name=l314 lab=vss}
C {devices/lab_pin.sym} 20 4240 0 1 {name=l315 lab=vss}
T {W/L 1/0.15: 0.3 pF, narrow against leakage, fall matched to the rise} 40 4280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 4240 0 0 {name=MP_p1d_bar_out L=0.25 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 4270 0 1 {name=l316 lab=p1db}
C {devices/lab_pin.sym} 380 4240 0 0 {name=l317 lab=p1d_bar_drive}
C {devices/lab_pin.sym} 420 4210 0 1 {name=l318 lab=vdd}
C {devices/lab_pin.sym} 420 4240 0 1 {name=l319 lab=vdd}
T {W/L 4/0.25: 0.3 pF in 1.7 ns 10-90 at tt, L 0.25 for leakage} 440 4280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 4240 0 0 {name=MP_p2d_drive_1 L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 4270 0 1 {name=l320 lab=p2d_drive}
C {devices/lab_pin.sym} 780 4240 0 0 {name=l321 lab=p2d_early}
C {devices/lab_pin.sym} 820 4210 0 1 {name=l322 lab=vdd}
C {devices/lab_pin.sym} 820 4240 0 1 {name=l323 lab=vdd}
T {W/L 2/0.25: drives the output stage} 840 4280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 4240 0 0 {name=MP_p2d_drive_2 L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 4270 0 1 {name=l324 lab=p2d_drive}
C {devices/lab_pin.sym} 1180 4240 0 0 {name=l325 lab=power_up}
C {devices/lab_pin.sym} 1220 4210 0 1 {name=l326 lab=vdd}
C {devices/lab_pin.sym} 1220 4240 0 1 {name=l327 lab=vdd}
T {W/L 2/0.25: drives the output stage} 1240 4280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 4240 0 0 {name=MN_p2d_drive_1 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 4210 0 1 {name=l328 lab=p2d_drive_stack_1}
C {devices/lab_pin.sym} 1580 4240 0 0 {name=l329 lab=p2d_early}
C {devices/lab_pin.sym} 1620 4270 0 1 {name=l330 lab=vss}
C {devices/lab_pin.sym} 1620 4240 0 1 {name=l331 lab=vss}
T {W/L 1.26/0.15: NAND2, pd holds the steering phase low} 1640 4280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 4240 0 0 {name=MN_p2d_drive_2 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 4210 0 1 {name=l332 lab=p2d_drive}
C {devices/lab_pin.sym} 1980 4240 0 0 {name=l333 lab=power_up}
C {devices/lab_pin.sym} 2020 4270 0 1 {name=l334 lab=p2d_drive_stack_1}
C {devices/lab_pin.sym} 2020 4240 0 1 {name=l335 lab=vss}
T {W/L 1.26/0.15: NAND2, pd holds the steering phase low} 2040 4280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 4240 0 0 {name=MN_p2d_bar_drive L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 4210 0 1 {name=l336 lab=p2d_bar_drive}
C {devices/lab_pin.sym} 2380 4240 0 0 {name=l337 lab=p2d_drive}
C {devices/lab_pin.sym} 2420 4270 0 1 {name=l338 lab=vss}
C {devices/lab_pin.sym} 2420 4240 0 1 {name=l339 lab=vss}
T {W/L 0.84/0.15: predriver, fan-out about 4} 2440 4280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 4240 0 0 {name=MP_p2d_bar_drive L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 4270 0 1 {name=l340 lab=p2d_bar_drive}
C {devices/lab_pin.sym} 2780 4240 0 0 {name=l341 lab=p2d_drive}
C {devices/lab_pin.sym} 2820 4210 0 1 {name=l342 lab=vdd}
C {devices/lab_pin.sym} 2820 4240 0 1 {name=l343 lab=vdd}
T {W/L 2/0.25: predriver, L 0.25 for leakage} 2840 4280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4560 0 0 {name=MN_p2d_out L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4530 0 1 {name=l344 lab=p2d}
C {devices/lab_pin.sym} -20 4560 0 0 {name=l345 lab=p2d_drive}
C {devices/lab_pin.sym} 20 4590 0 1 {name=l346 lab=vss}
C {devices/lab_pin.sym} 20 4560 0 1 {name=l347 lab=vss}
T {W/L 1/0.15: 0.3 pF, narrow against leakage, fall matched to the rise} 40 4600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 4560 0 0 {name=MP_p2d_out L=0.25 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 4590 0 1 {name=l348 lab=p2d}
C {devices/lab_pin.sym} 380 4560 0 0 {name=l349 lab=p2d_drive}
C {devices/lab_pin.sym} 420 4530 0 1 {name=l350 lab=vdd}
C {devices/lab_pin.sym} 420 4560 0 1 {name=l351 lab=vdd}
T {W/L 4/0.25: 0.3 pF in 1.7 ns 10-90 at tt, L 0.25 for leakage} 440 4600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 4560 0 0 {name=MN_p2d_bar_out L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 4530 0 1 {name=l352 lab=p2db}
C {devices/lab_pin.sym} 780 4560 0 0 {name=l353 lab=p2d_bar_drive}
C {devices/lab_pin.sym} 820 4590 0 1 {name=l354 lab=vss}
C {devices/lab_pin.sym} 820 4560 0 1 {name=l355 lab=vss}
T {W/L 1/0.15: 0.3 pF, narrow against leakage, fall matched to the rise} 840 4600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 4560 0 0 {name=MP_p2d_bar_out L=0.25 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 4590 0 1 {name=l356 lab=p2db}
C {devices/lab_pin.sym} 1180 4560 0 0 {name=l357 lab=p2d_bar_drive}
C {devices/lab_pin.sym} 1220 4530 0 1 {name=l358 lab=vdd}
C {devices/lab_pin.sym} 1220 4560 0 1 {name=l359 lab=vdd}
T {W/L 4/0.25: 0.3 pF in 1.7 ns 10-90 at tt, L 0.25 for leakage} 1240 4600 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS} 0 4840 0 0 0.5 0.5 {}
C {devices/capa.sym} 0 4960 0 0 {name=CW1 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 0 4930 0 1 {name=l360 lab=clock}
C {devices/lab_pin.sym} 0 4990 0 1 {name=l361 lab=vss}
C {devices/capa.sym} 400 4960 0 0 {name=CW2 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 400 4930 0 1 {name=l362 lab=clock_bar}
C {devices/lab_pin.sym} 400 4990 0 1 {name=l363 lab=vss}
C {devices/capa.sym} 800 4960 0 0 {name=CW3 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 800 4930 0 1 {name=l364 lab=clock_gate_stack_1}
C {devices/lab_pin.sym} 800 4990 0 1 {name=l365 lab=vss}
C {devices/capa.sym} 1200 4960 0 0 {name=CW4 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1200 4930 0 1 {name=l366 lab=p1_bar_drive}
C {devices/lab_pin.sym} 1200 4990 0 1 {name=l367 lab=vss}
C {devices/capa.sym} 1600 4960 0 0 {name=CW5 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1600 4930 0 1 {name=l368 lab=p1_drive}
C {devices/lab_pin.sym} 1600 4990 0 1 {name=l369 lab=vss}
C {devices/capa.sym} 2000 4960 0 0 {name=CW6 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 2000 4930 0 1 {name=l370 lab=p1_early}
C {devices/lab_pin.sym} 2000 4990 0 1 {name=l371 lab=vss}
C {devices/capa.sym} 2400 4960 0 0 {name=CW7 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 2400 4930 0 1 {name=l372 lab=p1_ramp}
C {devices/lab_pin.sym} 2400 4990 0 1 {name=l373 lab=vss}
C {devices/capa.sym} 2800 4960 0 0 {name=CW8 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 2800 4930 0 1 {name=l374 lab=p1_set_stack_1}
C {devices/lab_pin.sym} 2800 4990 0 1 {name=l375 lab=vss}
C {devices/capa.sym} 0 5280 0 0 {name=CW9 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 0 5250 0 1 {name=l376 lab=p1_set_stack_2}
C {devices/lab_pin.sym} 0 5310 0 1 {name=l377 lab=vss}
C {devices/capa.sym} 400 5280 0 0 {name=CW10 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 400 5250 0 1 {name=l378 lab=p1d_bar_drive}
C {devices/lab_pin.sym} 400 5310 0 1 {name=l379 lab=vss}
C {devices/capa.sym} 800 5280 0 0 {name=CW11 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 800 5250 0 1 {name=l380 lab=p1d_drive}
C {devices/lab_pin.sym} 800 5310 0 1 {name=l381 lab=vss}
C {devices/capa.sym} 1200 5280 0 0 {name=CW12 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1200 5250 0 1 {name=l382 lab=p1d_drive_stack_1}
C {devices/lab_pin.sym} 1200 5310 0 1 {name=l383 lab=vss}
C {devices/capa.sym} 1600 5280 0 0 {name=CW13 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1600 5250 0 1 {name=l384 lab=p1d_early}
C {devices/lab_pin.sym} 1600 5310 0 1 {name=l385 lab=vss}
C {devices/capa.sym} 2000 5280 0 0 {name=CW14 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 2000 5250 0 1 {name=l386 lab=p1d_ramp}
C {devices/lab_pin.sym} 2000 5310 0 1 {name=l387 lab=vss}
C {devices/capa.sym} 2400 5280 0 0 {name=CW15 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 2400 5250 0 1 {name=l388 lab=p1d_select_stack_1}
C {devices/lab_pin.sym} 2400 5310 0 1 {name=l389 lab=vss}
C {devices/capa.sym} 2800 5280 0 0 {name=CW16 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 2800 5250 0 1 {name=l390 lab=p2_bar_drive}
C {devices/lab_pin.sym} 2800 5310 0 1 {name=l391 lab=vss}
C {devices/capa.sym} 0 5600 0 0 {name=CW17 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 0 5570 0 1 {name=l392 lab=p2_drive}
C {devices/lab_pin.sym} 0 5630 0 1 {name=l393 lab=vss}
C {devices/capa.sym} 400 5600 0 0 {name=CW18 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 400 5570 0 1 {name=l394 lab=p2_early}
C {devices/lab_pin.sym} 400 5630 0 1 {name=l395 lab=vss}
C {devices/capa.sym} 800 5600 0 0 {name=CW19 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 800 5570 0 1 {name=l396 lab=p2_last}
C {devices/lab_pin.sym} 800 5630 0 1 {name=l397 lab=vss}
C {devices/capa.sym} 1200 5600 0 0 {name=CW20 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1200 5570 0 1 {name=l398 lab=p2_last_bar}
C {devices/lab_pin.sym} 1200 5630 0 1 {name=l399 lab=vss}
C {devices/capa.sym} 1600 5600 0 0 {name=CW21 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1600 5570 0 1 {name=l400 lab=p2_last_reset_stack_1}
C {devices/lab_pin.sym} 1600 5630 0 1 {name=l401 lab=vss}
C {devices/capa.sym} 2000 5600 0 0 {name=CW22 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 2000 5570 0 1 {name=l402 lab=p2_last_reset_stack_2}
C {devices/lab_pin.sym} 2000 5630 0 1 {name=l403 lab=vss}
C {devices/capa.sym} 2400 5600 0 0 {name=CW23 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 2400 5570 0 1 {name=l404 lab=p2_last_set_stack_1}
C {devices/lab_pin.sym} 2400 5630 0 1 {name=l405 lab=vss}
C {devices/capa.sym} 2800 5600 0 0 {name=CW24 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 2800 5570 0 1 {name=l406 lab=p2_ramp}
C {devices/lab_pin.sym} 2800 5630 0 1 {name=l407 lab=vss}
C {devices/capa.sym} 0 5920 0 0 {name=CW25 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 0 5890 0 1 {name=l408 lab=p2_set_stack_1}
C {devices/lab_pin.sym} 0 5950 0 1 {name=l409 lab=vss}
C {devices/capa.sym} 400 5920 0 0 {name=CW26 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 400 5890 0 1 {name=l410 lab=p2_set_stack_2}
C {devices/lab_pin.sym} 400 5950 0 1 {name=l411 lab=vss}
C {devices/capa.sym} 800 5920 0 0 {name=CW27 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 800 5890 0 1 {name=l412 lab=p2d_bar_drive}
C {devices/lab_pin.sym} 800 5950 0 1 {name=l413 lab=vss}
C {devices/capa.sym} 1200 5920 0 0 {name=CW28 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1200 5890 0 1 {name=l414 lab=p2d_drive}
C {devices/lab_pin.sym} 1200 5950 0 1 {name=l415 lab=vss}
C {devices/capa.sym} 1600 5920 0 0 {name=CW29 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1600 5890 0 1 {name=l416 lab=p2d_drive_stack_1}
C {devices/lab_pin.sym} 1600 5950 0 1 {name=l417 lab=vss}
C {devices/capa.sym} 2000 5920 0 0 {name=CW30 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 2000 5890 0 1 {name=l418 lab=p2d_early}
C {devices/lab_pin.sym} 2000 5950 0 1 {name=l419 lab=vss}
C {devices/capa.sym} 2400 5920 0 0 {name=CW31 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 2400 5890 0 1 {name=l420 lab=p2d_ramp}
C {devices/lab_pin.sym} 2400 5950 0 1 {name=l421 lab=vss}
C {devices/capa.sym} 2800 5920 0 0 {name=CW32 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 2800 5890 0 1 {name=l422 lab=p2d_select_stack_1}
C {devices/lab_pin.sym} 2800 5950 0 1 {name=l423 lab=vss}
C {devices/capa.sym} 0 6240 0 0 {name=CW33 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 0 6210 0 1 {name=l424 lab=power_down}
C {devices/lab_pin.sym} 0 6270 0 1 {name=l425 lab=vss}
C {devices/capa.sym} 400 6240 0 0 {name=CW34 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 400 6210 0 1 {name=l426 lab=power_up}
C {devices/lab_pin.sym} 400 6270 0 1 {name=l427 lab=vss}
C {devices/capa.sym} 800 6240 0 0 {name=CW35 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 800 6210 0 1 {name=l428 lab=step}
C {devices/lab_pin.sym} 800 6270 0 1 {name=l429 lab=vss}
C {devices/capa.sym} 1200 6240 0 0 {name=CW36 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1200 6210 0 1 {name=l430 lab=step_bar}
C {devices/lab_pin.sym} 1200 6270 0 1 {name=l431 lab=vss}
C {devices/capa.sym} 1600 6240 0 0 {name=CW37 m=1 value=5f lvs_ignore=short}
C {devices/lab_pin.sym} 1600 6210 0 1 {name=l432 lab=step_ramp}
C {devices/lab_pin.sym} 1600 6270 0 1 {name=l433 lab=vss}
