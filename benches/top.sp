si_dsm whole modulator, power-up, power-down, wake-up and DC conversion

.include $ROOT/build/rtl/wake_sequencer.spice
.include $ROOT/top/si_dsm.spice

.param period = 408.163n
.param t_ramp = 2u
.param t_clock = 3u
.param t_release = {t_clock + 12.5*period}
.param settle = 8
.param window = 64
.param t_flip = {t_release + 20u + (settle + window + 2)*period}
.param t_end = {t_flip + (settle + window + 3)*period}
.param i_leg = 1.3u
.csparam vdd = {vdd}
.csparam period = {period}
.csparam t_clock = {t_clock}
.csparam t_flip = {t_flip}
.csparam t_end = {t_end}
.csparam window = {window}

* SUPPLY AND MACRO
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
xdut iinp iinn clk pd bitstream ready vdd 0 si_dsm

* CLOCK AND POWER-DOWN
* pd follows the supply up and is held high, as the baseband's power-on reset does.
vclk clk_source 0 pulse(0 {vdd} {t_clock} 1n 1n {period/2 - 1n} {period})
rclk clk_source clk 200
vpd pd_source 0 pwl(0 0 {t_ramp} {vdd} {t_release} {vdd} {t_release + 1n} 0)
rpd pd_source pd 200

* INPUT SOURCE
* Each leg is a current source with 1 MOhm and 2 pF, +40% of full scale and then -40%.
iinp 0 iinp pwl(0 {i_leg} {t_flip} {i_leg} {t_flip + 1n} {-i_leg})
rinp iinp 0 1meg
cinp iinp 0 2p
iinn 0 iinn pwl(0 {-i_leg} {t_flip} {-i_leg} {t_flip + 1n} {i_leg})
rinn iinn 0 1meg
cinn iinn 0 2p
* Bench marker of the differential input in uA, read by the tracking script.
vmark mark 0 pwl(0 {2*i_leg*1e6} {t_flip} {2*i_leg*1e6} {t_flip + 1n} {-2*i_leg*1e6})

* OUTPUT LOADS
vload vload 0 {vdd}
xload_bitstream bitstream 0 0 vload vload bitstream_out sky130_fd_sc_hd__buf_2
xload_ready ready 0 0 vload vload ready_out sky130_fd_sc_hd__buf_2

* STATE SENSE
* The extracted si_integrator1 numbers its devices afresh, so its held pair B cannot be probed.
* Replicas of MBP and MBN outside the macro take the pair's gate, source and drain voltages
* through unity buffers, and their drain currents are the pair's. They load nothing. A reading
* through the triode input switches of si_integrator2 scattered by about 0.5 FS under reltol 2e-3.
*
* The first DAC's current is read on its saturated cascode XMC. Its steering switches are in
* triode, where the reported current is off by the switch conductance times the Newton voltage
* tolerance, so the tracking script takes the steered side from their gates, y and yb.
esense_gbp sense_gbp 0 xdut.xcore.xint1.gbp 0 1
esense_gbn sense_gbn 0 xdut.xcore.xint1.gbn 0 1
esense_xb sense_xb 0 xdut.xcore.xint1.xb 0 1
esense_fbp sense_fbp_source 0 xdut.xcore.fb1p 0 1
esense_fbn sense_fbn_source 0 xdut.xcore.fb1n 0 1
vsense_bp sense_fbp_source sense_fbp 0
vsense_bn sense_fbn_source sense_fbn 0
xsense_bp sense_fbp sense_gbp sense_xb 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=2 m=2
xsense_bn sense_fbn sense_gbn sense_xb 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=2 m=2

* STEP GUIDES
* Breakpoints every 0.5 ns from 0.2 to 1.7 ns after each clock edge, rising and falling, hold
* the time step short while the kit flip-flops switch. With longer steps there the flops settle
* into the wrong state: the retiming flop dropped a bit at tt, the count flops miscounted at ff,
* and the bias_en flop fell for half a clock at a falling edge.
vguide1 guide1 0 pulse(0 1 {t_clock + 0.2n} 0.5n 0.5n 0.5n {period})
vguide3 guide3 0 pulse(0 1 {t_clock + period/2 + 0.2n} 0.5n 0.5n 0.5n {period})
rguide1 guide1 0 1k
rguide3 guide3 0 1k

* The bitstream flop's input follows y, which moved 3.5 to 6.2 ns after the falling edge from ff,
* 1.62 V, 85 C to ss. A step of 0.5 ns across that move flipped the flop's slave latch, so these
* guides go on to 7.7 ns. Only the tracking windows read the bits, so they start 20 us after the
* release, ahead of the first window.
.param t_segment = {t_clock + period*floor((t_release + 20u - t_clock)/period)}
vguide4 guide4 0 pulse(0 1 {t_segment + period/2 + 2.2n} 0.5n 0.5n 0.5n {period})
vguide5 guide5 0 pulse(0 1 {t_segment + period/2 + 4.2n} 0.5n 0.5n 0.5n {period})
vguide6 guide6 0 pulse(0 1 {t_segment + period/2 + 6.2n} 0.5n 0.5n 0.5n {period})
rguide4 guide4 0 1k
rguide5 guide5 0 1k
rguide6 guide6 0 1k

* KLU and reltol = 2e-3 take about a quarter each off the CPU time. At tt the tracking figures
* agree with a run at trtol = 1 and the default reltol within 0.01 %FS. reltol = 3e-3 lost clocks.
.options klu reltol=2e-3

.control
set num_threads=1
save v(clk) v(pd) v(bitstream) v(ready) v(mark) i(vdd) i(vsense_bp) i(vsense_bn) v(xdut.y) v(xdut.yb) @m.xdut.xcore.xdac1.xmc.msky130_fd_pr__nfet_01v8_lvt[id]
tran 10n $&t_end
rusage time

* POWER-DOWN, WAKE-UP, SUPPLY
let half = vdd/2
meas tran t_pd_release when v(pd)=$&half fall=1
meas tran t_ready when v(ready)=$&half rise=1
let ready_delay_us = (t_ready - t_pd_release)*1e6
let pd_from = t_clock + 2*period
let pd_to = t_clock + 12*period
meas tran i_pd avg i(vdd) from=$&pd_from to=$&pd_to
let pd_current_ua = -i_pd*1e6
let run_from = t_flip - window*period
meas tran i_run avg i(vdd) from=$&run_from to=$&t_flip
let supply_current_ma = -i_run*1e3
echo "ready_delay_us = $&ready_delay_us"
echo "pd_current_ua = $&pd_current_ua"
echo "supply_current_ma = $&supply_current_ma"

* SAMPLES FOR THE TRACKING SCRIPT
linearize v(clk) v(bitstream) v(ready) v(mark) i(vsense_bp) i(vsense_bn) v(xdut.y) v(xdut.yb) @m.xdut.xcore.xdac1.xmc.msky130_fd_pr__nfet_01v8_lvt[id]

set wr_singlescale
set wr_vecnames
wrdata top_tran.txt v(clk) v(bitstream) v(ready) v(mark) i(vsense_bp) i(vsense_bn) v(xdut.y) v(xdut.yb) @m.xdut.xcore.xdac1.xmc.msky130_fd_pr__nfet_01v8_lvt[id]
.endc

.end
