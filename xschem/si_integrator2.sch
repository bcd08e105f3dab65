v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} -40 -160 0 0 0.6 0.6 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MIB W=3 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {W/L 3/2 x2: bias diode, 6.5 uA from bias_ref, two 3.25 uA units} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=MFN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 lab=ib}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=rst}
C {devices/lab_pin.sym} 520 30 0 1 {name=l7 lab=ibf}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 lab=vss}
T {W/L 0.42/0.15: shorts the filter during rst so the bias settles within the reset. NMOS only, because a PMOS well would couple vdd in} 480 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MFC W=20 L=20 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 lab=ibf}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l12 lab=vss}
T {W/L 20/20 x2: MOS filter capacitor, about 7 pF, with RF gives a time constant near 10 us} 980 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=MRC W=80 L=0.5 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l14 lab=ib}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l15 lab=rs}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l16 lab=vss}
T {W/L 80/0.5 nf 16: LVT cascode on ib in weak inversion, so MRP keeps about 70 mV over Vdsat and vbp moving with vdd stays off the filtered line} 1480 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MRP W=3 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l17 lab=rs}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 lab=ibf}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l20 lab=vss}
T {W/L 3/2 x4: four units into the replica branch, on the filtered line so T_P tracks the tails. Four units, so vbp slews into place within the reset at ss and the T_P copy carries half the mismatch of one} 1980 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MPR W=10.5 L=3 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l21 lab=vr}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l24 lab=vdd}
T {W/L 10.5/3 x4: T_P replica, four T_P units carrying the four MRP units} 2480 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 0 0 0 {name=MGR W=160 L=2 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l25 lab=vbp}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l26 lab=vgg}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l27 lab=vr}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l28 lab=vdd}
T {W/L 160/2 nf 16: T_G replica at the T_G density, holds the T_P replica at the drain-node voltage so T_P copies the units} 2980 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=MCB W=10.5 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l29 lab=vcn}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 3520 0 0 1 {name=l32 lab=vdd}
T {W/L 10.5/3: one T_P unit into the cascode bias diode} 3480 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MCD W=1 L=14 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l33 lab=vcn}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 lab=vcn}
C {devices/lab_pin.sym} 20 330 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l36 lab=vss}
T {W/L 1/14: cascode bias diode, long so that vcn holds the I_G sinks about 0.1 V over Vdsat} -20 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 300 0 0 {name=MGC W=80 L=0.5 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 1 {name=l37 lab=vgg}
C {devices/lab_pin.sym} 480 300 0 0 {name=l38 lab=ib}
C {devices/lab_pin.sym} 520 330 0 1 {name=l39 lab=gs}
C {devices/lab_pin.sym} 520 300 0 1 {name=l40 lab=vss}
T {W/L 80/0.5 nf 16: LVT cascode on ib in weak inversion, so MRG keeps about 70 mV over Vdsat and the vgg step stays off the filtered line} 480 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MRG W=3 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l41 lab=gs}
C {devices/lab_pin.sym} 980 300 0 0 {name=l42 lab=ibf}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l44 lab=vss}
T {W/L 3/2 x4: four units into the GGA gate diode, on the filtered line} 980 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 300 0 0 {name=MGB W=1 L=2 nf=1 mult=6 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l45 lab=vgg}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l46 lab=vgg}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l48 lab=vdd}
T {W/L 1/2 x6: GGA gate diode, six fingers, sets the drain nodes about 0.27 V below vdd at tt} 1480 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MSR W=1 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l336 lab=vsn}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l337 lab=vsn}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l338 lab=vss}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l339 lab=vss}
T {W/L 1/6: I_G reference diode at the I_G density, its own line so the sinks run at gm/Id near 4} 1980 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 300 0 0 {name=MSB W=10.5 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 270 0 1 {name=l340 lab=vdd}
C {devices/lab_pin.sym} 2480 300 0 0 {name=l341 lab=vbp}
C {devices/lab_pin.sym} 2520 330 0 1 {name=l342 lab=vsn}
C {devices/lab_pin.sym} 2520 300 0 1 {name=l343 lab=vdd}
T {W/L 10.5/3: one T_P unit into the I_G reference diode, so I_G follows T_P} 2480 350 0 0 0.2 0.2 {}
T {LEG P} -40 640 0 0 0.6 0.6 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPP W=10.5 L=3 nf=1 mult=19 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l49 lab=fbp}
C {devices/lab_pin.sym} -20 800 0 0 {name=l50 lab=vbp}
C {devices/lab_pin.sym} 20 770 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l52 lab=vdd}
T {W/L 10.5/3 x19: T_P, 58 uA = 2J + I_G + CMFB at tt. Regular PMOS, so that its replica cascode MGR stays saturated at ff, 85 C} -20 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 800 0 0 {name=MGP W=160 L=2 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 830 0 1 {name=l53 lab=gga_out_p}
C {devices/lab_pin.sym} 480 800 0 0 {name=l54 lab=vgg}
C {devices/lab_pin.sym} 520 770 0 1 {name=l55 lab=fbp}
C {devices/lab_pin.sym} 520 800 0 1 {name=l56 lab=vdd}
T {W/L 160/2 nf 16: T_G, grounded gate, 12.3 uA, L 2 for an intrinsic gain near 100 and wide for a Vdsat near 0.1 V} 480 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MSP W=1 L=6 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l57 lab=sp}
C {devices/lab_pin.sym} 980 800 0 0 {name=l58 lab=vsn}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l60 lab=vss}
T {W/L 1/6 x4: I_G, four reference units, 12.3 uA at gm/Id 4.4, so the sink adds little noise} 980 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=MUP W=21 L=0.5 nf=7 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l61 lab=gga_out_p}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l62 lab=vcn}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l63 lab=sp}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l64 lab=vss}
T {W/L 21/0.5 nf 7: I_G cascode, keeps the GGA output conductance off the memory gate} 1480 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 800 0 0 {name=MAP W=3 L=2 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l65 lab=fbp}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l66 lab=gap}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l67 lab=xa}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l68 lab=vss}
T {W/L 3/2 x2: memory A, two fingers, J 18.8 uA at Vov 0.2 V. Strong inversion trades gm for a lower sampled noise} 1980 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 800 0 0 {name=MBP W=3 L=2 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 770 0 1 {name=l69 lab=fbp}
C {devices/lab_pin.sym} 2480 800 0 0 {name=l70 lab=gbp}
C {devices/lab_pin.sym} 2520 830 0 1 {name=l71 lab=xb}
C {devices/lab_pin.sym} 2520 800 0 1 {name=l72 lab=vss}
T {W/L 3/2 x2: memory B, same as A, holds -v} 2480 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 800 0 0 {name=MWAP W=6 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 830 0 1 {name=l73 lab=gap}
C {devices/lab_pin.sym} 2980 800 0 0 {name=l74 lab=p1b}
C {devices/lab_pin.sym} 3020 770 0 1 {name=l75 lab=gga_out_p}
C {devices/lab_pin.sym} 3020 800 0 1 {name=l76 lab=vdd}
T {W/L 6/0.35 nf 2: sampling switch A on p1, LVT so it conducts at ss 1.62 V} 2980 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 800 0 0 {name=MWBP W=6 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3520 830 0 1 {name=l77 lab=gbp}
C {devices/lab_pin.sym} 3480 800 0 0 {name=l78 lab=p2b}
C {devices/lab_pin.sym} 3520 770 0 1 {name=l79 lab=gga_out_p}
C {devices/lab_pin.sym} 3520 800 0 1 {name=l80 lab=vdd}
T {W/L 6/0.35 nf 2: sampling switch B on p2} 3480 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1100 0 0 {name=MDAP W=3 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l81 lab=gap}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l82 lab=p1d}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l83 lab=gap}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l84 lab=vdd}
T {W/L 3/0.35: half-size dummy on p1d, turns on 13 to 21 ns after switch A opens and takes back its channel charge} -20 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1100 0 0 {name=MDBP W=3 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 1130 0 1 {name=l85 lab=gbp}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l86 lab=p2d}
C {devices/lab_pin.sym} 520 1070 0 1 {name=l87 lab=gbp}
C {devices/lab_pin.sym} 520 1100 0 1 {name=l88 lab=vdd}
T {W/L 3/0.35: half-size dummy on p2d, same timing for switch B} 480 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1100 0 0 {name=MIP W=21 L=0.35 nf=7 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1130 0 1 {name=l89 lab=fbp}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l90 lab=p1db}
C {devices/lab_pin.sym} 1020 1070 0 1 {name=l91 lab=inp}
C {devices/lab_pin.sym} 1020 1100 0 1 {name=l92 lab=vdd}
T {W/L 21/0.35 nf 7: input to the drain node on p1d, wide so the drop stays near 4 mV at 3.3 FS} 980 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1100 0 0 {name=MJP W=21 L=0.35 nf=7 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1130 0 1 {name=l93 lab=q}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=l94 lab=p2db}
C {devices/lab_pin.sym} 1520 1070 0 1 {name=l95 lab=inp}
C {devices/lab_pin.sym} 1520 1100 0 1 {name=l96 lab=vdd}
T {W/L 21/0.35 nf 7: input to the pseudo load on p2d} 1480 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1100 0 0 {name=MNP W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1070 0 1 {name=l97 lab=fbp}
C {devices/lab_pin.sym} 1980 1100 0 0 {name=l98 lab=cmfb_gate}
C {devices/lab_pin.sym} 2020 1130 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 2020 1100 0 1 {name=l100 lab=vss}
T {W/L 2/4: CMFB sink T_N, about 7 uA with pair A sampling and 4 uA on p2, where the DAC takes 3.25 uA a leg. Same flavour as T_L, so X follows the tails' saturation voltage} 1980 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 1100 0 0 {name=MCP W=3 L=2 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 1070 0 1 {name=l101 lab=outp}
C {devices/lab_pin.sym} 2480 1100 0 0 {name=l102 lab=gbp}
C {devices/lab_pin.sym} 2520 1130 0 1 {name=l103 lab=xc}
C {devices/lab_pin.sym} 2520 1100 0 1 {name=l104 lab=vss}
T {W/L 3/2 x2: output copy of memory B, same two fingers} 2480 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 1100 0 0 {name=MOP W=7 L=1 nf=1 mult=11 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 1130 0 1 {name=l105 lab=outp}
C {devices/lab_pin.sym} 2980 1100 0 0 {name=l106 lab=vbo}
C {devices/lab_pin.sym} 3020 1070 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 3020 1100 0 1 {name=l108 lab=vdd}
T {W/L 7/1 x11: output common-mode source on its own bias vbo, Vov about half that of T_P. 11 of the 12 units of the half copy tail, so the comparator input resistors carry about 1.5 uA and sit about 60 mV lower} 2980 1150 0 0 0.2 0.2 {}
T {LEG N} -40 1440 0 0 0.6 0.6 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MPN W=10.5 L=3 nf=1 mult=19 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l109 lab=fbn}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l110 lab=vbp}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l112 lab=vdd}
T {W/L 10.5/3 x19: T_P, 58 uA = 2J + I_G + CMFB at tt. Regular PMOS, so that its replica cascode MGR stays saturated at ff, 85 C} -20 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1600 0 0 {name=MGN W=160 L=2 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 1630 0 1 {name=l113 lab=gga_out_n}
C {devices/lab_pin.sym} 480 1600 0 0 {name=l114 lab=vgg}
C {devices/lab_pin.sym} 520 1570 0 1 {name=l115 lab=fbn}
C {devices/lab_pin.sym} 520 1600 0 1 {name=l116 lab=vdd}
T {W/L 160/2 nf 16: T_G, grounded gate, 12.3 uA, L 2 for an intrinsic gain near 100 and wide for a Vdsat near 0.1 V} 480 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1600 0 0 {name=MSN W=1 L=6 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1570 0 1 {name=l117 lab=sn}
C {devices/lab_pin.sym} 980 1600 0 0 {name=l118 lab=vsn}
C {devices/lab_pin.sym} 1020 1630 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1020 1600 0 1 {name=l120 lab=vss}
T {W/L 1/6 x4: I_G, four reference units, 12.3 uA at gm/Id 4.4, so the sink adds little noise} 980 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1600 0 0 {name=MUN W=21 L=0.5 nf=7 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1570 0 1 {name=l121 lab=gga_out_n}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l122 lab=vcn}
C {devices/lab_pin.sym} 1520 1630 0 1 {name=l123 lab=sn}
C {devices/lab_pin.sym} 1520 1600 0 1 {name=l124 lab=vss}
T {W/L 21/0.5 nf 7: I_G cascode, keeps the GGA output conductance off the memory gate} 1480 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1600 0 0 {name=MAN W=3 L=2 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1570 0 1 {name=l125 lab=fbn}
C {devices/lab_pin.sym} 1980 1600 0 0 {name=l126 lab=gan}
C {devices/lab_pin.sym} 2020 1630 0 1 {name=l127 lab=xa}
C {devices/lab_pin.sym} 2020 1600 0 1 {name=l128 lab=vss}
T {W/L 3/2 x2: memory A, two fingers, J 18.8 uA at Vov 0.2 V. Strong inversion trades gm for a lower sampled noise} 1980 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 1600 0 0 {name=MBN W=3 L=2 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 1570 0 1 {name=l129 lab=fbn}
C {devices/lab_pin.sym} 2480 1600 0 0 {name=l130 lab=gbn}
C {devices/lab_pin.sym} 2520 1630 0 1 {name=l131 lab=xb}
C {devices/lab_pin.sym} 2520 1600 0 1 {name=l132 lab=vss}
T {W/L 3/2 x2: memory B, same as A, holds -v} 2480 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 1600 0 0 {name=MWAN W=6 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 1630 0 1 {name=l133 lab=gan}
C {devices/lab_pin.sym} 2980 1600 0 0 {name=l134 lab=p1b}
C {devices/lab_pin.sym} 3020 1570 0 1 {name=l135 lab=gga_out_n}
C {devices/lab_pin.sym} 3020 1600 0 1 {name=l136 lab=vdd}
T {W/L 6/0.35 nf 2: sampling switch A on p1, LVT so it conducts at ss 1.62 V} 2980 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 1600 0 0 {name=MWBN W=6 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3520 1630 0 1 {name=l137 lab=gbn}
C {devices/lab_pin.sym} 3480 1600 0 0 {name=l138 lab=p2b}
C {devices/lab_pin.sym} 3520 1570 0 1 {name=l139 lab=gga_out_n}
C {devices/lab_pin.sym} 3520 1600 0 1 {name=l140 lab=vdd}
T {W/L 6/0.35 nf 2: sampling switch B on p2} 3480 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1900 0 0 {name=MDAN W=3 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l141 lab=gan}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l142 lab=p1d}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l143 lab=gan}
C {devices/lab_pin.sym} 20 1900 0 1 {name=l144 lab=vdd}
T {W/L 3/0.35: half-size dummy on p1d, turns on 13 to 21 ns after switch A opens and takes back its channel charge} -20 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1900 0 0 {name=MDBN W=3 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 1930 0 1 {name=l145 lab=gbn}
C {devices/lab_pin.sym} 480 1900 0 0 {name=l146 lab=p2d}
C {devices/lab_pin.sym} 520 1870 0 1 {name=l147 lab=gbn}
C {devices/lab_pin.sym} 520 1900 0 1 {name=l148 lab=vdd}
T {W/L 3/0.35: half-size dummy on p2d, same timing for switch B} 480 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1900 0 0 {name=MIN W=21 L=0.35 nf=7 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1930 0 1 {name=l149 lab=fbn}
C {devices/lab_pin.sym} 980 1900 0 0 {name=l150 lab=p1db}
C {devices/lab_pin.sym} 1020 1870 0 1 {name=l151 lab=inn}
C {devices/lab_pin.sym} 1020 1900 0 1 {name=l152 lab=vdd}
T {W/L 21/0.35 nf 7: input to the drain node on p1d, wide so the drop stays near 4 mV at 3.3 FS} 980 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1900 0 0 {name=MJN W=21 L=0.35 nf=7 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1930 0 1 {name=l153 lab=q}
C {devices/lab_pin.sym} 1480 1900 0 0 {name=l154 lab=p2db}
C {devices/lab_pin.sym} 1520 1870 0 1 {name=l155 lab=inn}
C {devices/lab_pin.sym} 1520 1900 0 1 {name=l156 lab=vdd}
T {W/L 21/0.35 nf 7: input to the pseudo load on p2d} 1480 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1900 0 0 {name=MNN W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1870 0 1 {name=l157 lab=fbn}
C {devices/lab_pin.sym} 1980 1900 0 0 {name=l158 lab=cmfb_gate}
C {devices/lab_pin.sym} 2020 1930 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 2020 1900 0 1 {name=l160 lab=vss}
T {W/L 2/4: CMFB sink T_N, about 7 uA with pair A sampling and 4 uA on p2, where the DAC takes 3.25 uA a leg. Same flavour as T_L, so X follows the tails' saturation voltage} 1980 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 1900 0 0 {name=MCN W=3 L=2 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 1870 0 1 {name=l161 lab=outn}
C {devices/lab_pin.sym} 2480 1900 0 0 {name=l162 lab=gbn}
C {devices/lab_pin.sym} 2520 1930 0 1 {name=l163 lab=xc}
C {devices/lab_pin.sym} 2520 1900 0 1 {name=l164 lab=vss}
T {W/L 3/2 x2: output copy of memory B, same two fingers} 2480 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 1900 0 0 {name=MON W=7 L=1 nf=1 mult=11 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 1930 0 1 {name=l165 lab=outn}
C {devices/lab_pin.sym} 2980 1900 0 0 {name=l166 lab=vbo}
C {devices/lab_pin.sym} 3020 1870 0 1 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 3020 1900 0 1 {name=l168 lab=vdd}
T {W/L 7/1 x11: output common-mode source on its own bias vbo, Vov about half that of T_P. 11 of the 12 units of the half copy tail, so the comparator input resistors carry about 1.5 uA and sit about 60 mV lower} 2980 1950 0 0 0.2 0.2 {}
T {PAIR A} -40 2240 0 0 0.6 0.6 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MTA W=3 L=2 nf=1 mult=12 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l169 lab=xa}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l170 lab=ibf}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l172 lab=vss}
T {W/L 3/2 x12: T_2J, twelve units, 2J 37.5 uA at Vds 0.27 V} -20 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2400 0 0 {name=MLA W=6 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 2370 0 1 {name=l173 lab=la}
C {devices/lab_pin.sym} 480 2400 0 0 {name=l174 lab=la}
C {devices/lab_pin.sym} 520 2430 0 1 {name=l175 lab=xa}
C {devices/lab_pin.sym} 520 2400 0 1 {name=l176 lab=vss}
T {W/L 6/1: T_L level shifter, the T_N flavour in weak inversion, sets X about 0.25 V above vss at tt. One finger, not the four of si_integrator1, because with four the comparator that this block drives decided against the sign of its input at ss} 480 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2400 0 0 {name=MLPA W=5.25 L=3 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2430 0 1 {name=l177 lab=la}
C {devices/lab_pin.sym} 980 2400 0 0 {name=l178 lab=vbp}
C {devices/lab_pin.sym} 1020 2370 0 1 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 1020 2400 0 1 {name=l180 lab=vdd}
T {W/L 5.25/3 x2: T_LP, two half-width T_P fingers, 3.4 uA into the level shifter} 980 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2400 0 0 {name=MLNA W=3 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2370 0 1 {name=l181 lab=xa}
C {devices/lab_pin.sym} 1480 2400 0 0 {name=l182 lab=ibf}
C {devices/lab_pin.sym} 1520 2430 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1520 2400 0 1 {name=l184 lab=vss}
T {W/L 3/4 x2: T_LN, two double-length fingers, 3.8 uA out of X} 1480 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 2400 0 0 {name=MKA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 2370 0 1 {name=l185 lab=cmfb_gate}
C {devices/lab_pin.sym} 1980 2400 0 0 {name=l186 lab=p1d}
C {devices/lab_pin.sym} 2020 2430 0 1 {name=l187 lab=la}
C {devices/lab_pin.sym} 2020 2400 0 1 {name=l188 lab=vss}
T {W/L 1/0.15: CMFB gate to shifter A on p1d. p1d and p2d overlap, so the gate never floats} 1980 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 2400 0 0 {name=MKPA W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 2430 0 1 {name=l189 lab=cmfb_gate}
C {devices/lab_pin.sym} 2480 2400 0 0 {name=l190 lab=p1db}
C {devices/lab_pin.sym} 2520 2370 0 1 {name=l191 lab=la}
C {devices/lab_pin.sym} 2520 2400 0 1 {name=l192 lab=vdd}
T {W/L 1/0.35: PMOS half of the CMFB transmission gate} 2480 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 2400 0 0 {name=MXA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 2370 0 1 {name=l193 lab=gap}
C {devices/lab_pin.sym} 2980 2400 0 0 {name=l194 lab=rst}
C {devices/lab_pin.sym} 3020 2430 0 1 {name=l195 lab=gan}
C {devices/lab_pin.sym} 3020 2400 0 1 {name=l196 lab=vss}
T {W/L 1/0.15: reset shorts the memory gates of the pair} 2980 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 2400 0 0 {name=MXPA W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3520 2430 0 1 {name=l197 lab=gap}
C {devices/lab_pin.sym} 3480 2400 0 0 {name=l198 lab=rstb}
C {devices/lab_pin.sym} 3520 2370 0 1 {name=l199 lab=gan}
C {devices/lab_pin.sym} 3520 2400 0 1 {name=l200 lab=vdd}
T {W/L 1/0.35: PMOS half of the reset short} 3480 2450 0 0 0.2 0.2 {}
T {PAIR B} -40 3040 0 0 0.6 0.6 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3200 0 0 {name=MTB W=3 L=2 nf=1 mult=12 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3170 0 1 {name=l201 lab=xb}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l202 lab=ibf}
C {devices/lab_pin.sym} 20 3230 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 20 3200 0 1 {name=l204 lab=vss}
T {W/L 3/2 x12: T_2J, twelve units, 2J 37.5 uA at Vds 0.27 V} -20 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 3200 0 0 {name=MLB W=6 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 3170 0 1 {name=l205 lab=lb}
C {devices/lab_pin.sym} 480 3200 0 0 {name=l206 lab=lb}
C {devices/lab_pin.sym} 520 3230 0 1 {name=l207 lab=xb}
C {devices/lab_pin.sym} 520 3200 0 1 {name=l208 lab=vss}
T {W/L 6/1: T_L level shifter, the T_N flavour in weak inversion, sets X about 0.25 V above vss at tt. One finger, not the four of si_integrator1, because with four the comparator that this block drives decided against the sign of its input at ss} 480 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3200 0 0 {name=MLPB W=5.25 L=3 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 3230 0 1 {name=l209 lab=lb}
C {devices/lab_pin.sym} 980 3200 0 0 {name=l210 lab=vbp}
C {devices/lab_pin.sym} 1020 3170 0 1 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 1020 3200 0 1 {name=l212 lab=vdd}
T {W/L 5.25/3 x2: T_LP, two half-width T_P fingers, 3.4 uA into the level shifter} 980 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3200 0 0 {name=MLNB W=3 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 3170 0 1 {name=l213 lab=xb}
C {devices/lab_pin.sym} 1480 3200 0 0 {name=l214 lab=ibf}
C {devices/lab_pin.sym} 1520 3230 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 1520 3200 0 1 {name=l216 lab=vss}
T {W/L 3/4 x2: T_LN, two double-length fingers, 3.8 uA out of X} 1480 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 3200 0 0 {name=MKB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 3170 0 1 {name=l217 lab=cmfb_gate}
C {devices/lab_pin.sym} 1980 3200 0 0 {name=l218 lab=p2d}
C {devices/lab_pin.sym} 2020 3230 0 1 {name=l219 lab=lb}
C {devices/lab_pin.sym} 2020 3200 0 1 {name=l220 lab=vss}
T {W/L 1/0.15: CMFB gate to shifter B on p2d} 1980 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 3200 0 0 {name=MKPB W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 3230 0 1 {name=l221 lab=cmfb_gate}
C {devices/lab_pin.sym} 2480 3200 0 0 {name=l222 lab=p2db}
C {devices/lab_pin.sym} 2520 3170 0 1 {name=l223 lab=lb}
C {devices/lab_pin.sym} 2520 3200 0 1 {name=l224 lab=vdd}
T {W/L 1/0.35: PMOS half of the CMFB transmission gate} 2480 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 3200 0 0 {name=MXB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 3170 0 1 {name=l225 lab=gbp}
C {devices/lab_pin.sym} 2980 3200 0 0 {name=l226 lab=rst}
C {devices/lab_pin.sym} 3020 3230 0 1 {name=l227 lab=gbn}
C {devices/lab_pin.sym} 3020 3200 0 1 {name=l228 lab=vss}
T {W/L 1/0.15: reset shorts the memory gates of the pair} 2980 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 3200 0 0 {name=MXPB W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3520 3230 0 1 {name=l229 lab=gbp}
C {devices/lab_pin.sym} 3480 3200 0 0 {name=l230 lab=rstb}
C {devices/lab_pin.sym} 3520 3170 0 1 {name=l231 lab=gbn}
C {devices/lab_pin.sym} 3520 3200 0 1 {name=l232 lab=vdd}
T {W/L 1/0.35: PMOS half of the reset short} 3480 3250 0 0 0.2 0.2 {}
T {OUTPUT COPY, PSEUDO LOAD, RESET INVERTER} -40 3840 0 0 0.6 0.6 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4000 0 0 {name=MTC W=3 L=2 nf=1 mult=12 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3970 0 1 {name=l233 lab=xc}
C {devices/lab_pin.sym} -20 4000 0 0 {name=l234 lab=ibf}
C {devices/lab_pin.sym} 20 4030 0 1 {name=l235 lab=vss}
C {devices/lab_pin.sym} 20 4000 0 1 {name=l236 lab=vss}
T {W/L 3/2 x12: copy tail, twelve units, equal to T_2J for c = 1} -20 4050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 4000 0 0 {name=MLC W=6 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 3970 0 1 {name=l237 lab=lc}
C {devices/lab_pin.sym} 480 4000 0 0 {name=l238 lab=lc}
C {devices/lab_pin.sym} 520 4030 0 1 {name=l239 lab=xc}
C {devices/lab_pin.sym} 520 4000 0 1 {name=l240 lab=vss}
T {W/L 6/1: copy level-shifter dummy at the T_L density, so the copy pair carries the same T_LP minus T_LN error as pair B} 480 4050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 4000 0 0 {name=MLPC W=5.25 L=3 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 4030 0 1 {name=l241 lab=lc}
C {devices/lab_pin.sym} 980 4000 0 0 {name=l242 lab=vbp}
C {devices/lab_pin.sym} 1020 3970 0 1 {name=l243 lab=vdd}
C {devices/lab_pin.sym} 1020 4000 0 1 {name=l244 lab=vdd}
T {W/L 5.25/3 x2: copy T_LP dummy, same fingers as T_LP, scaled to the copy} 980 4050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 4000 0 0 {name=MLNC W=3 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 3970 0 1 {name=l245 lab=xc}
C {devices/lab_pin.sym} 1480 4000 0 0 {name=l246 lab=ibf}
C {devices/lab_pin.sym} 1520 4030 0 1 {name=l247 lab=vss}
C {devices/lab_pin.sym} 1520 4000 0 1 {name=l248 lab=vss}
T {W/L 3/4 x2: copy T_LN dummy, same fingers as T_LN, scaled to the copy} 1480 4050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 4000 0 0 {name=MQ W=10.5 L=3 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 4030 0 1 {name=l249 lab=q}
C {devices/lab_pin.sym} 1980 4000 0 0 {name=l250 lab=vbp}
C {devices/lab_pin.sym} 2020 3970 0 1 {name=l251 lab=vdd}
C {devices/lab_pin.sym} 2020 4000 0 1 {name=l252 lab=vdd}
T {W/L 10.5/3 x2: pseudo-load source, two T_P units} 1980 4050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 4000 0 0 {name=MH W=40 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 4030 0 1 {name=l253 lab=vss}
C {devices/lab_pin.sym} 2480 4000 0 0 {name=l254 lab=vgg}
C {devices/lab_pin.sym} 2520 3970 0 1 {name=l255 lab=q}
C {devices/lab_pin.sym} 2520 4000 0 1 {name=l256 lab=vdd}
T {W/L 40/2 nf 4: pseudo-load T_G replica, near the T_G density} 2480 4050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 4000 0 0 {name=MRN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 3970 0 1 {name=l257 lab=rstb}
C {devices/lab_pin.sym} 2980 4000 0 0 {name=l258 lab=rst}
C {devices/lab_pin.sym} 3020 4030 0 1 {name=l259 lab=vss}
C {devices/lab_pin.sym} 3020 4000 0 1 {name=l260 lab=vss}
T {W/L 1/0.15: reset inverter} 2980 4050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 4000 0 0 {name=MRI W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 4030 0 1 {name=l261 lab=rstb}
C {devices/lab_pin.sym} 3480 4000 0 0 {name=l262 lab=rst}
C {devices/lab_pin.sym} 3520 3970 0 1 {name=l263 lab=vdd}
C {devices/lab_pin.sym} 3520 4000 0 1 {name=l264 lab=vdd}
T {W/L 1/0.15: reset inverter} 3480 4050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 4300 0 0 {name=MOB W=7 L=1 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 4330 0 1 {name=lob1 lab=vbo}
C {devices/lab_pin.sym} -20 4300 0 0 {name=lob2 lab=vbo}
C {devices/lab_pin.sym} 20 4270 0 1 {name=lob3 lab=vdd}
C {devices/lab_pin.sym} 20 4300 0 1 {name=lob4 lab=vdd}
T {W/L 7/1 x2: output-source bias diode, same density as MOP, one unit} -20 4350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 4300 0 0 {name=MOBN W=3 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 4270 0 1 {name=lob5 lab=vbo}
C {devices/lab_pin.sym} 480 4300 0 0 {name=lob6 lab=ibf}
C {devices/lab_pin.sym} 520 4330 0 1 {name=lob7 lab=vss}
C {devices/lab_pin.sym} 520 4300 0 1 {name=lob8 lab=vss}
T {W/L 3/2: one unit into the output-source bias diode} 480 4350 0 0 0.2 0.2 {}
T {MEMORY CAPACITORS} -40 4640 0 0 0.6 0.6 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 4800 0 0 {name=CAP model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 4770 0 1 {name=l265 lab=gap}
C {devices/lab_pin.sym} 0 4830 0 1 {name=l266 lab=vss}
T {W/L 44/44 MIM, about 4.1 pF: memory capacitor, with the memory gm a time constant near 25 ns} -20 4850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 4800 0 0 {name=CAN model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 4770 0 1 {name=l267 lab=gan}
C {devices/lab_pin.sym} 500 4830 0 1 {name=l268 lab=vss}
T {W/L 44/44 MIM, about 4.1 pF: memory capacitor, with the memory gm a time constant near 25 ns} 480 4850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 4800 0 0 {name=CBP model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 4770 0 1 {name=l269 lab=gbp}
C {devices/lab_pin.sym} 1000 4830 0 1 {name=l270 lab=vss}
T {W/L 44/44 MIM, about 4.1 pF: memory capacitor, with the memory gm a time constant near 25 ns} 980 4850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 4800 0 0 {name=CBN model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 4770 0 1 {name=l271 lab=gbn}
C {devices/lab_pin.sym} 1500 4830 0 1 {name=l272 lab=vss}
T {W/L 44/44 MIM, about 4.1 pF: memory capacitor, with the memory gm a time constant near 25 ns} 1480 4850 0 0 0.2 0.2 {}
T {BIAS LINE FILTER} -40 5140 0 0 0.6 0.6 {}
T {The tails, GGA sinks and reference branches mirror the filtered line ibf, because the bias current from ib moves for about 100 ns after a supply step} -40 5200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 5300 0 0 {name=RF1 L=185 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 5270 0 1 {name=lrf1a lab=ib}
C {devices/lab_pin.sym} 0 5330 0 1 {name=lrf1b lab=rf1}
C {devices/lab_pin.sym} -20 5300 0 0 {name=lrf1c lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 5300 0 0 {name=RF2 L=185 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 5270 0 1 {name=lrf2a lab=rf1}
C {devices/lab_pin.sym} 300 5330 0 1 {name=lrf2b lab=rf2}
C {devices/lab_pin.sym} 280 5300 0 0 {name=lrf2c lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 5300 0 0 {name=RF3 L=185 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 5270 0 1 {name=lrf3a lab=rf2}
C {devices/lab_pin.sym} 600 5330 0 1 {name=lrf3b lab=rf3}
C {devices/lab_pin.sym} 580 5300 0 0 {name=lrf3c lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 5300 0 0 {name=RF4 L=185 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 5270 0 1 {name=lrf4a lab=rf3}
C {devices/lab_pin.sym} 900 5330 0 1 {name=lrf4b lab=rf4}
C {devices/lab_pin.sym} 880 5300 0 0 {name=lrf4c lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 5300 0 0 {name=RF5 L=185 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 5270 0 1 {name=lrf5a lab=rf4}
C {devices/lab_pin.sym} 1200 5330 0 1 {name=lrf5b lab=rf5}
C {devices/lab_pin.sym} 1180 5300 0 0 {name=lrf5c lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 5300 0 0 {name=RF6 L=185 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 5270 0 1 {name=lrf6a lab=rf5}
C {devices/lab_pin.sym} 1500 5330 0 1 {name=lrf6b lab=ibf}
C {devices/lab_pin.sym} 1480 5300 0 0 {name=lrf6c lab=vss}
T {L 185 x6 in series, about 1.1 MOhm at tt: filter resistor, with MFC about 10 us. res_high_po, because res_xhigh_po loses its temperature coefficient in ngspice} -20 5370 0 0 0.2 0.2 {}
T {WIRE LOADS} -40 6140 0 0 0.6 0.6 {}
T {5 fF estimated wire load on every internal net, dropped from the LVS netlist} -40 6200 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 6300 0 0 {name=Cw1 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 0 6270 0 1 {name=l282 lab=ibf}
C {devices/lab_pin.sym} 0 6330 0 1 {name=l283 lab=vss}
C {devices/capa.sym} 300 6300 0 0 {name=Cw2 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 300 6270 0 1 {name=l284 lab=vbp}
C {devices/lab_pin.sym} 300 6330 0 1 {name=l285 lab=vss}
C {devices/capa.sym} 600 6300 0 0 {name=Cw3 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 600 6270 0 1 {name=l286 lab=rs}
C {devices/lab_pin.sym} 600 6330 0 1 {name=l287 lab=vss}
C {devices/capa.sym} 900 6300 0 0 {name=Cw4 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 900 6270 0 1 {name=l288 lab=vr}
C {devices/lab_pin.sym} 900 6330 0 1 {name=l289 lab=vss}
C {devices/capa.sym} 1200 6300 0 0 {name=Cw5 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 1200 6270 0 1 {name=l290 lab=vgg}
C {devices/lab_pin.sym} 1200 6330 0 1 {name=l291 lab=vss}
C {devices/capa.sym} 1500 6300 0 0 {name=Cw6 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 1500 6270 0 1 {name=l292 lab=vcn}
C {devices/lab_pin.sym} 1500 6330 0 1 {name=l293 lab=vss}
C {devices/capa.sym} 1800 6300 0 0 {name=Cw7 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 1800 6270 0 1 {name=l294 lab=gs}
C {devices/lab_pin.sym} 1800 6330 0 1 {name=l295 lab=vss}
C {devices/capa.sym} 2100 6300 0 0 {name=Cw8 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 2100 6270 0 1 {name=l296 lab=gga_out_p}
C {devices/lab_pin.sym} 2100 6330 0 1 {name=l297 lab=vss}
C {devices/capa.sym} 2400 6300 0 0 {name=Cw9 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 2400 6270 0 1 {name=l298 lab=sp}
C {devices/lab_pin.sym} 2400 6330 0 1 {name=l299 lab=vss}
C {devices/capa.sym} 2700 6300 0 0 {name=Cw10 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 2700 6270 0 1 {name=l300 lab=gap}
C {devices/lab_pin.sym} 2700 6330 0 1 {name=l301 lab=vss}
C {devices/capa.sym} 3000 6300 0 0 {name=Cw11 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 3000 6270 0 1 {name=l302 lab=xa}
C {devices/lab_pin.sym} 3000 6330 0 1 {name=l303 lab=vss}
C {devices/capa.sym} 3300 6300 0 0 {name=Cw12 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 3300 6270 0 1 {name=l304 lab=gbp}
C {devices/lab_pin.sym} 3300 6330 0 1 {name=l305 lab=vss}
C {devices/capa.sym} 3600 6300 0 0 {name=Cw13 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 3600 6270 0 1 {name=l306 lab=xb}
C {devices/lab_pin.sym} 3600 6330 0 1 {name=l307 lab=vss}
C {devices/capa.sym} 0 6600 0 0 {name=Cw15 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 0 6570 0 1 {name=l310 lab=q}
C {devices/lab_pin.sym} 0 6630 0 1 {name=l311 lab=vss}
C {devices/capa.sym} 300 6600 0 0 {name=Cw16 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 300 6570 0 1 {name=l312 lab=cmfb_gate}
C {devices/lab_pin.sym} 300 6630 0 1 {name=l313 lab=vss}
C {devices/capa.sym} 600 6600 0 0 {name=Cw17 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 600 6570 0 1 {name=l314 lab=xc}
C {devices/lab_pin.sym} 600 6630 0 1 {name=l315 lab=vss}
C {devices/capa.sym} 900 6600 0 0 {name=Cw18 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 900 6570 0 1 {name=l316 lab=gga_out_n}
C {devices/lab_pin.sym} 900 6630 0 1 {name=l317 lab=vss}
C {devices/capa.sym} 1200 6600 0 0 {name=Cw19 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 1200 6570 0 1 {name=l318 lab=sn}
C {devices/lab_pin.sym} 1200 6630 0 1 {name=l319 lab=vss}
C {devices/capa.sym} 1500 6600 0 0 {name=Cw20 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 1500 6570 0 1 {name=l320 lab=gan}
C {devices/lab_pin.sym} 1500 6630 0 1 {name=l321 lab=vss}
C {devices/capa.sym} 1800 6600 0 0 {name=Cw21 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 1800 6570 0 1 {name=l322 lab=gbn}
C {devices/lab_pin.sym} 1800 6630 0 1 {name=l323 lab=vss}
C {devices/capa.sym} 2400 6600 0 0 {name=Cw23 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 2400 6570 0 1 {name=l326 lab=la}
C {devices/lab_pin.sym} 2400 6630 0 1 {name=l327 lab=vss}
C {devices/capa.sym} 3000 6600 0 0 {name=Cw25 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 3000 6570 0 1 {name=l330 lab=rstb}
C {devices/lab_pin.sym} 3000 6630 0 1 {name=l331 lab=vss}
C {devices/capa.sym} 3300 6600 0 0 {name=Cw26 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 3300 6570 0 1 {name=l332 lab=lb}
C {devices/lab_pin.sym} 3300 6630 0 1 {name=l333 lab=vss}
C {devices/capa.sym} 3600 6600 0 0 {name=Cw27 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 3600 6570 0 1 {name=l334 lab=lc}
C {devices/lab_pin.sym} 3600 6630 0 1 {name=l335 lab=vss}
C {devices/capa.sym} 0 6900 0 0 {name=Cw28 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 0 6870 0 1 {name=lw28a lab=rf1}
C {devices/lab_pin.sym} 0 6930 0 1 {name=lw28b lab=vss}
C {devices/capa.sym} 300 6900 0 0 {name=Cw29 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 300 6870 0 1 {name=lw29a lab=rf2}
C {devices/lab_pin.sym} 300 6930 0 1 {name=lw29b lab=vss}
C {devices/capa.sym} 600 6900 0 0 {name=Cw30 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 600 6870 0 1 {name=lw30a lab=rf3}
C {devices/lab_pin.sym} 600 6930 0 1 {name=lw30b lab=vss}
C {devices/capa.sym} 900 6900 0 0 {name=Cw31 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 900 6870 0 1 {name=lw31a lab=rf4}
C {devices/lab_pin.sym} 900 6930 0 1 {name=lw31b lab=vss}
C {devices/capa.sym} 1200 6900 0 0 {name=Cw32 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 1200 6870 0 1 {name=lw32a lab=rf5}
C {devices/lab_pin.sym} 1200 6930 0 1 {name=lw32b lab=vss}
C {devices/capa.sym} 1500 6900 0 0 {name=Cw33 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 1500 6870 0 1 {name=lw33a lab=vbo}
C {devices/lab_pin.sym} 1500 6930 0 1 {name=lw33b lab=vss}
C {devices/capa.sym} 1800 6900 0 0 {name=Cw34 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 1800 6870 0 0 {name=l344 lab=vsn}
C {devices/lab_pin.sym} 1800 6930 0 0 {name=l345 lab=vss}
C {devices/iopin.sym} -700 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -700 80 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} -700 120 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -700 160 0 0 {name=p5 lab=fbp}
C {devices/iopin.sym} -700 200 0 0 {name=p6 lab=fbn}
C {devices/opin.sym} -700 240 0 0 {name=p7 lab=outp}
C {devices/opin.sym} -700 280 0 0 {name=p8 lab=outn}
C {devices/ipin.sym} -700 320 0 0 {name=p9 lab=p1}
C {devices/ipin.sym} -700 360 0 0 {name=p10 lab=p1b}
C {devices/ipin.sym} -700 400 0 0 {name=p11 lab=p2}
C {devices/ipin.sym} -700 440 0 0 {name=p12 lab=p2b}
C {devices/ipin.sym} -700 480 0 0 {name=p13 lab=p1d}
C {devices/ipin.sym} -700 520 0 0 {name=p14 lab=p1db}
C {devices/ipin.sym} -700 560 0 0 {name=p15 lab=p2d}
C {devices/ipin.sym} -700 600 0 0 {name=p16 lab=p2db}
C {devices/ipin.sym} -700 640 0 0 {name=p17 lab=rst}
C {devices/ipin.sym} -700 680 0 0 {name=p18 lab=ib}
T {The drain nodes are the ports fbp and fbn, so the DAC feeds them straight.} -700 -100 0 0 0.2 0.2 {}
