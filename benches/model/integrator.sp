si_dsm model blocks: first integrator error over state and input, DAC currents

.include @HEADER@
.include @NETLIST@

.param period = 408.163n
.param fs = 6.5u
.param clocks = 24
* Twelve clocks of reset give bias_ref and the filtered bias lines their start-up time.
.param t1 = {12*period}
* p1 falls about 1.5 ns after clk falls and the comparator decides within 3 ns after that, so
* the bench's DAC data change 4 ns after the clk edge, as the comparator's would.
.param t_decide = {period/2 + 4n}
.param t_data = 1n
.param t_end = {t1 + (clocks + 1)*period}
.csparam period = {period}
.csparam t1 = {t1}
.csparam t_end = {t_end}
.csparam clocks = {clocks}

* SUPPLY, CLOCK, BIAS
vdd vdd 0 pwl(0 0 200n {vdd})
vclk clk_source 0 pulse(0 {vdd} {2*period} 1n 1n {period/2 - 1n} {period})
rclk clk_source clk 200
vpd pd_source 0 0
rpd pd_source pd 200
vbias_en bias_en_source 0 pwl(0 0 200n {vdd})
rbias_en bias_en_source bias_en 200
xphases vdd 0 clk pd p1 p1b p2 p2b p1d p1db p2d p2db clock_phases
xbias vdd 0 bias_en ib_int1 ib_int2 ib_dac1 ib_dac2 ib_comp bias_ref

* RESET
* Released during p1 of the first test clock, while pair A samples and pair B holds zero.
vrst rst_source 0 pwl(0 0 200n {vdd} {t1 + period/8} {vdd} {t1 + period/8 + 1n} 0)
rrst rst_source rst 200

* INPUT SOURCE
* Each leg is a current source with 1 MOhm and 2 pF. The input changes in the middle of p2.
.param ts = {t1 - period/4}
* Clock k holds x = -1, -1, 0.3, 1, 1, 1, 0.3, 0.3, -0.3, -0.65, -1, -1, -0.65, -0.3, -1, -0.3,
* 1, 1, 1, 0.3, 1, 1, 1, 0.3 FS.
.param x1 = -1
.param x2 = -1
.param x3 = 0.3
.param x4 = 1
.param x5 = 1
.param x6 = 1
.param x7 = 0.3
.param x8 = 0.3
.param x9 = -0.3
.param x10 = -0.65
.param x11 = -1
.param x12 = -1
.param x13 = -0.65
.param x14 = -0.3
.param x15 = -1
.param x16 = -0.3
.param x17 = 1
.param x18 = 1
.param x19 = 1
.param x20 = 0.3
.param x21 = 1
.param x22 = 1
.param x23 = 1
.param x24 = 0.3
iinp 0 inp_source pwl(0 0
+ {ts} 0 {ts + 1n} {x1*fs/2}
+ {ts + 1*period} {x1*fs/2} {ts + 1*period + 1n} {x2*fs/2}
+ {ts + 2*period} {x2*fs/2} {ts + 2*period + 1n} {x3*fs/2}
+ {ts + 3*period} {x3*fs/2} {ts + 3*period + 1n} {x4*fs/2}
+ {ts + 4*period} {x4*fs/2} {ts + 4*period + 1n} {x5*fs/2}
+ {ts + 5*period} {x5*fs/2} {ts + 5*period + 1n} {x6*fs/2}
+ {ts + 6*period} {x6*fs/2} {ts + 6*period + 1n} {x7*fs/2}
+ {ts + 7*period} {x7*fs/2} {ts + 7*period + 1n} {x8*fs/2}
+ {ts + 8*period} {x8*fs/2} {ts + 8*period + 1n} {x9*fs/2}
+ {ts + 9*period} {x9*fs/2} {ts + 9*period + 1n} {x10*fs/2}
+ {ts + 10*period} {x10*fs/2} {ts + 10*period + 1n} {x11*fs/2}
+ {ts + 11*period} {x11*fs/2} {ts + 11*period + 1n} {x12*fs/2}
+ {ts + 12*period} {x12*fs/2} {ts + 12*period + 1n} {x13*fs/2}
+ {ts + 13*period} {x13*fs/2} {ts + 13*period + 1n} {x14*fs/2}
+ {ts + 14*period} {x14*fs/2} {ts + 14*period + 1n} {x15*fs/2}
+ {ts + 15*period} {x15*fs/2} {ts + 15*period + 1n} {x16*fs/2}
+ {ts + 16*period} {x16*fs/2} {ts + 16*period + 1n} {x17*fs/2}
+ {ts + 17*period} {x17*fs/2} {ts + 17*period + 1n} {x18*fs/2}
+ {ts + 18*period} {x18*fs/2} {ts + 18*period + 1n} {x19*fs/2}
+ {ts + 19*period} {x19*fs/2} {ts + 19*period + 1n} {x20*fs/2}
+ {ts + 20*period} {x20*fs/2} {ts + 20*period + 1n} {x21*fs/2}
+ {ts + 21*period} {x21*fs/2} {ts + 21*period + 1n} {x22*fs/2}
+ {ts + 22*period} {x22*fs/2} {ts + 22*period + 1n} {x23*fs/2}
+ {ts + 23*period} {x23*fs/2} {ts + 23*period + 1n} {x24*fs/2}
+ {ts + 24*period} {x24*fs/2} {ts + 24*period + 1n} 0)
iinn 0 inn_source pwl(0 0
+ {ts} 0 {ts + 1n} {-x1*fs/2}
+ {ts + 1*period} {-x1*fs/2} {ts + 1*period + 1n} {-x2*fs/2}
+ {ts + 2*period} {-x2*fs/2} {ts + 2*period + 1n} {-x3*fs/2}
+ {ts + 3*period} {-x3*fs/2} {ts + 3*period + 1n} {-x4*fs/2}
+ {ts + 4*period} {-x4*fs/2} {ts + 4*period + 1n} {-x5*fs/2}
+ {ts + 5*period} {-x5*fs/2} {ts + 5*period + 1n} {-x6*fs/2}
+ {ts + 6*period} {-x6*fs/2} {ts + 6*period + 1n} {-x7*fs/2}
+ {ts + 7*period} {-x7*fs/2} {ts + 7*period + 1n} {-x8*fs/2}
+ {ts + 8*period} {-x8*fs/2} {ts + 8*period + 1n} {-x9*fs/2}
+ {ts + 9*period} {-x9*fs/2} {ts + 9*period + 1n} {-x10*fs/2}
+ {ts + 10*period} {-x10*fs/2} {ts + 10*period + 1n} {-x11*fs/2}
+ {ts + 11*period} {-x11*fs/2} {ts + 11*period + 1n} {-x12*fs/2}
+ {ts + 12*period} {-x12*fs/2} {ts + 12*period + 1n} {-x13*fs/2}
+ {ts + 13*period} {-x13*fs/2} {ts + 13*period + 1n} {-x14*fs/2}
+ {ts + 14*period} {-x14*fs/2} {ts + 14*period + 1n} {-x15*fs/2}
+ {ts + 15*period} {-x15*fs/2} {ts + 15*period + 1n} {-x16*fs/2}
+ {ts + 16*period} {-x16*fs/2} {ts + 16*period + 1n} {-x17*fs/2}
+ {ts + 17*period} {-x17*fs/2} {ts + 17*period + 1n} {-x18*fs/2}
+ {ts + 18*period} {-x18*fs/2} {ts + 18*period + 1n} {-x19*fs/2}
+ {ts + 19*period} {-x19*fs/2} {ts + 19*period + 1n} {-x20*fs/2}
+ {ts + 20*period} {-x20*fs/2} {ts + 20*period + 1n} {-x21*fs/2}
+ {ts + 21*period} {-x21*fs/2} {ts + 21*period + 1n} {-x22*fs/2}
+ {ts + 22*period} {-x22*fs/2} {ts + 22*period + 1n} {-x23*fs/2}
+ {ts + 23*period} {-x23*fs/2} {ts + 23*period + 1n} {-x24*fs/2}
+ {ts + 24*period} {-x24*fs/2} {ts + 24*period + 1n} 0)
rinp inp_source 0 1meg
cinp inp_source 0 2p
rinn inn_source 0 1meg
cinn inn_source 0 2p
vinp inp_source inp 0
vinn inn_source inn 0

* FIRST DAC
* y = +1 (d high) on clocks 1, 3, 6, 8, 11, 12, 13, 16, 19, 21, 22 and 23. With the input
* above, the state of si_integrator1 walks over -3.3 to +3.3 FS, and pair A stays within
* 3.4 FS, for any DAC level from 0.84 to 1.16 of 6.5 uA.
.param td = {t1 + t_decide}
vd1 d1_source 0 pwl(0 0 200n {vdd}
+ {td + 1*period} {vdd} {td + 1*period + t_data} 0
+ {td + 2*period} 0 {td + 2*period + t_data} {vdd}
+ {td + 3*period} {vdd} {td + 3*period + t_data} 0
+ {td + 5*period} 0 {td + 5*period + t_data} {vdd}
+ {td + 6*period} {vdd} {td + 6*period + t_data} 0
+ {td + 7*period} 0 {td + 7*period + t_data} {vdd}
+ {td + 8*period} {vdd} {td + 8*period + t_data} 0
+ {td + 10*period} 0 {td + 10*period + t_data} {vdd}
+ {td + 13*period} {vdd} {td + 13*period + t_data} 0
+ {td + 15*period} 0 {td + 15*period + t_data} {vdd}
+ {td + 16*period} {vdd} {td + 16*period + t_data} 0
+ {td + 18*period} 0 {td + 18*period + t_data} {vdd}
+ {td + 19*period} {vdd} {td + 19*period + t_data} 0
+ {td + 20*period} 0 {td + 20*period + t_data} {vdd}
+ {td + 23*period} {vdd} {td + 23*period + t_data} 0)
rd1 d1_source d1 200
vd1b d1b_source 0 pwl(0 0
+ {td + 1*period} 0 {td + 1*period + t_data} {vdd}
+ {td + 2*period} {vdd} {td + 2*period + t_data} 0
+ {td + 3*period} 0 {td + 3*period + t_data} {vdd}
+ {td + 5*period} {vdd} {td + 5*period + t_data} 0
+ {td + 6*period} 0 {td + 6*period + t_data} {vdd}
+ {td + 7*period} {vdd} {td + 7*period + t_data} 0
+ {td + 8*period} 0 {td + 8*period + t_data} {vdd}
+ {td + 10*period} {vdd} {td + 10*period + t_data} 0
+ {td + 13*period} 0 {td + 13*period + t_data} {vdd}
+ {td + 15*period} {vdd} {td + 15*period + t_data} 0
+ {td + 16*period} 0 {td + 16*period + t_data} {vdd}
+ {td + 18*period} {vdd} {td + 18*period + t_data} 0
+ {td + 19*period} 0 {td + 19*period + t_data} {vdd}
+ {td + 20*period} {vdd} {td + 20*period + t_data} 0
+ {td + 23*period} 0 {td + 23*period + t_data} {vdd})
rd1b d1b_source d1b 200
xdac1 vdd 0 d1 d1b p2d p2db fb1p_dac fb1n_dac ib_dac1 current_dac
vfbp fb1p_dac fb1p 0
vfbn fb1n_dac fb1n 0

* DUT AND ITS LOAD
xint1 vdd 0 inp inn fb1p fb1n v1p v1n p1 p1b p2 p2b p1d p1db p2d p2db rst ib_int1 si_integrator1
vout_p v1p v1p_load 0
vout_n v1n v1n_load 0
xint2 vdd 0 v1p_load v1n_load fb2p fb2n v2p v2n p1 p1b p2 p2b p1d p1db p2d p2db rst ib_int2 si_integrator2

* SECOND DAC
* The data keep the state of si_integrator2 within about 2 FS.
vd2 d2_source 0 pwl(0 0
+ {td + 4*period} 0 {td + 4*period + t_data} {vdd}
+ {td + 5*period} {vdd} {td + 5*period + t_data} 0
+ {td + 6*period} 0 {td + 6*period + t_data} {vdd}
+ {td + 13*period} {vdd} {td + 13*period + t_data} 0
+ {td + 19*period} 0 {td + 19*period + t_data} {vdd})
rd2 d2_source d2 200
vd2b d2b_source 0 pwl(0 0 200n {vdd}
+ {td + 4*period} {vdd} {td + 4*period + t_data} 0
+ {td + 5*period} 0 {td + 5*period + t_data} {vdd}
+ {td + 6*period} {vdd} {td + 6*period + t_data} 0
+ {td + 13*period} 0 {td + 13*period + t_data} {vdd}
+ {td + 19*period} {vdd} {td + 19*period + t_data} 0)
rd2b d2b_source d2b 200
xdac2 vdd 0 d2 d2b p2d p2db fb2p_dac fb2n_dac ib_dac2 current_dac
vfb2p fb2p_dac fb2p 0
vfb2n fb2n_dac fb2n 0

* QUANTIZER AS THE LOAD OF SI_INTEGRATOR2
xcomparator vdd 0 v2p v2n p1 p1b p1d p1db p2d p2db rst y yb ib_comp comparator

* WIRE LOADS
cw_inp inp 0 50f
cw_inn inn 0 50f
cw_fb1p fb1p 0 50f
cw_fb1n fb1n 0 50f
cw_v1p v1p 0 50f
cw_v1n v1n 0 50f
cw_fb2p fb2p 0 50f
cw_fb2n fb2n 0 50f
cw_v2p v2p 0 50f
cw_v2n v2n 0 50f
cw_y y 0 50f
cw_yb yb 0 50f

* STATE SENSE
* The extracted si_integrator1 numbers its devices afresh, so its pairs cannot be probed.
* Replicas of each pair outside the block take the pair's gate, source and drain voltages
* through unity buffers, and their drain currents are the pair's. They load nothing.
esense_gap sense_gap 0 xint1.gap 0 1
esense_gan sense_gan 0 xint1.gan 0 1
esense_xa sense_xa 0 xint1.xa 0 1
esense_gbp sense_gbp 0 xint1.gbp 0 1
esense_gbn sense_gbn 0 xint1.gbn 0 1
esense_xb sense_xb 0 xint1.xb 0 1
esense_fbp sense_fbp 0 fb1p 0 1
esense_fbn sense_fbn 0 fb1n 0 1
vsense_ap sense_fbp sense_ap 0
vsense_an sense_fbn sense_an 0
vsense_bp sense_fbp sense_bp 0
vsense_bn sense_fbn sense_bn 0
xsense_ap sense_ap sense_gap sense_xa 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=2 m=2
xsense_an sense_an sense_gan sense_xa 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=2 m=2
xsense_bp sense_bp sense_gbp sense_xb 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=2 m=2
xsense_bn sense_bn sense_gbn sense_xb 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=2 m=2

* Gear integration, because trapezoidal steps ring on the ammeter currents.
.options method=gear klu

.control
save i(vinp) i(vinn) i(vfbp) i(vfbn) i(vfb2p) i(vfb2n) i(vout_p) i(vout_n)
+ i(vsense_ap) i(vsense_an) i(vsense_bp) i(vsense_bn) v(d1) v(d2)
tran 2n $&t_end uic
rusage time

* SAMPLES
* Clock k: the input and the held state of pair B (and its output copy) 3 ns before p1 falls,
* then the held pair A, the DAC currents and their data 3 ns before p2 falls. Every measure
* has its own name, because a failed measure would keep an old value.
let k = 0
let count = clocks + 1
repeat $&count
  let k = k + 1
  let t_p1 = t1 + (k - 1)*period + period/2 - 3n
  let t_p2 = t1 + k*period - 3n
  meas tran in_p_$&k find i(vinp) at=$&t_p1
  meas tran in_n_$&k find i(vinn) at=$&t_p1
  meas tran b_p_$&k find i(vsense_bp) at=$&t_p1
  meas tran b_n_$&k find i(vsense_bn) at=$&t_p1
  meas tran out_p_$&k find i(vout_p) at=$&t_p1
  meas tran out_n_$&k find i(vout_n) at=$&t_p1
  let value = in_p_$&k - in_n_$&k
  echo "sample $&k input $&value"
  let value = b_p_$&k - b_n_$&k
  echo "sample $&k held_b $&value"
  let value = out_p_$&k - out_n_$&k
  echo "sample $&k copy $&value"
  if k <= clocks
    meas tran a_p_$&k find i(vsense_ap) at=$&t_p2
    meas tran a_n_$&k find i(vsense_an) at=$&t_p2
    meas tran fb_p_$&k find i(vfbp) at=$&t_p2
    meas tran fb_n_$&k find i(vfbn) at=$&t_p2
    meas tran fb2_p_$&k find i(vfb2p) at=$&t_p2
    meas tran fb2_n_$&k find i(vfb2n) at=$&t_p2
    meas tran d1_$&k find v(d1) at=$&t_p2
    meas tran d2_$&k find v(d2) at=$&t_p2
    let value = a_p_$&k - a_n_$&k
    echo "sample $&k held_a $&value"
    let value = fb_p_$&k - fb_n_$&k
    echo "sample $&k feedback $&value"
    let value = fb2_p_$&k - fb2_n_$&k
    echo "sample $&k feedback2 $&value"
    let value = d1_$&k
    echo "sample $&k data1 $&value"
    let value = d2_$&k
    echo "sample $&k data2 $&value"
  end
end
.endc

.end
