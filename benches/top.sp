si_dsm whole modulator, power-up, power-down, wake-up and DC conversion

.include $ROOT/build/rtl/wake_sequencer.spice
.include $ROOT/top/si_dsm.spice

.param period = 408.163n
.param t_ramp = 2u
.param t_clock = 3u
.param t_release = {t_clock + 12.5*period}
.param settle = 8
.param window = 200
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

* STEP GUIDES
* Breakpoints every 0.25 ns from 0.2 to 1.95 ns after each rising clock edge hold the time step
* short while the kit flip-flops switch. With longer steps there the flops settle into the wrong
* state: the retiming flop dropped a bit at tt and the count flops miscounted at ff.
vguide1 guide1 0 pulse(0 1 {t_clock + 0.2n} 0.25n 0.25n 0.25n {period})
vguide2 guide2 0 pulse(0 1 {t_clock + 1.2n} 0.25n 0.25n 0.25n {period})
rguide1 guide1 0 1k
rguide2 guide2 0 1k

* KLU and reltol = 2e-3 take about a quarter each off the CPU time. At tt the tracking figure
* agrees with a run at trtol = 1 and the default reltol within 0.05 %FS.
.options klu reltol=2e-3

.control
set num_threads=1
save v(clk) v(pd) v(bitstream) v(ready) v(mark) i(vdd) v(xdut.y) v(xdut.yb) @m.xdut.xint2.xmip.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xint2.xmjp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xint2.xmin.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xint2.xmjn.msky130_fd_pr__pfet_01v8_lvt[id] v(xdut.v1p) v(xdut.v1n) v(xdut.fb2p) v(xdut.fb2n) v(xdut.xint2.q) @m.xdut.xdac1.xmop.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xdac1.xmon.msky130_fd_pr__pfet_01v8_lvt[id]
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
linearize v(clk) v(bitstream) v(ready) v(mark) @m.xdut.xint2.xmip.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xint2.xmjp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xint2.xmin.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xint2.xmjn.msky130_fd_pr__pfet_01v8_lvt[id] v(xdut.v1p) v(xdut.v1n) v(xdut.fb2p) v(xdut.fb2n) v(xdut.xint2.q) v(xdut.y) v(xdut.yb) @m.xdut.xdac1.xmop.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xdac1.xmon.msky130_fd_pr__pfet_01v8_lvt[id]

* FIRST INTEGRATOR STATE
* The drawn si_integrator1 has no device names of its own, so its state is read from its output
* copy, half the held pair's current, where it enters si_integrator2 through the input switch
* that is on. ngspice gives a PMOS id without its sign, so each switch takes the sign of the
* voltage across it. A triode switch's current rests on a few mV across it, so under reltol 2e-3
* this reading scatters by about 0.5 FS, and the tracking figure is that much less exact.
let switch_ip = @m.xdut.xint2.xmip.msky130_fd_pr__pfet_01v8_lvt[id]
let switch_jp = @m.xdut.xint2.xmjp.msky130_fd_pr__pfet_01v8_lvt[id]
let switch_in = @m.xdut.xint2.xmin.msky130_fd_pr__pfet_01v8_lvt[id]
let switch_jn = @m.xdut.xint2.xmjn.msky130_fd_pr__pfet_01v8_lvt[id]
let across_ip = v(xdut.fb2p) - v(xdut.v1p)
let across_jp = v(xdut.xint2.q) - v(xdut.v1p)
let across_in = v(xdut.fb2n) - v(xdut.v1n)
let across_jn = v(xdut.xint2.q) - v(xdut.v1n)
let copy_p = ((across_ip gt 0) - (across_ip lt 0))*abs(switch_ip) + ((across_jp gt 0) - (across_jp lt 0))*abs(switch_jp)
let copy_n = ((across_in gt 0) - (across_in lt 0))*abs(switch_in) + ((across_jn gt 0) - (across_jn lt 0))*abs(switch_jn)
let state_p = 2*copy_p
let state_n = 2*copy_n

set wr_singlescale
set wr_vecnames
wrdata top_tran.txt v(clk) v(bitstream) v(ready) v(mark) state_p state_n v(xdut.y) v(xdut.yb) @m.xdut.xdac1.xmop.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xdac1.xmon.msky130_fd_pr__pfet_01v8_lvt[id]
.endc

.end
