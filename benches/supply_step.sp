si_integrator1 held output against 100 mV supply steps, at zero and +-2.7 FS

.param period = 408.163n
.param fs = 6.5u
.param t_ramp = 1u
.param t1 = {8*period}
.param t_end = {t1 + 25*period}
.param step_size = 0.1
.param step = {step_size}
.csparam period = {period}
.csparam supply = {vdd}
.csparam step_size = {step_size}
.csparam fs = {fs}
.csparam t1 = {t1}
.csparam t_ramp = {t_ramp}
.csparam t_end = {t_end}

* SUPPLY
* Steps of both signs in each hold phase: up in p1 and back one clock later, then up in p2 and
* back, once with the state at +2.7 FS, once at -2.7 FS and once at zero.
vdd vdd 0 pwl(0 0 {t_ramp} {vdd}
+ {t1 + 3*period + period/8} {vdd} {t1 + 3*period + period/8 + 1n} {vdd + step}
+ {t1 + 4*period + period/8} {vdd + step} {t1 + 4*period + period/8 + 1n} {vdd}
+ {t1 + 5*period + 5*period/8} {vdd} {t1 + 5*period + 5*period/8 + 1n} {vdd + step}
+ {t1 + 6*period + 5*period/8} {vdd + step} {t1 + 6*period + 5*period/8 + 1n} {vdd}
+ {t1 + 12*period + period/8} {vdd} {t1 + 12*period + period/8 + 1n} {vdd + step}
+ {t1 + 13*period + period/8} {vdd + step} {t1 + 13*period + period/8 + 1n} {vdd}
+ {t1 + 14*period + 5*period/8} {vdd} {t1 + 14*period + 5*period/8 + 1n} {vdd + step}
+ {t1 + 15*period + 5*period/8} {vdd + step} {t1 + 15*period + 5*period/8 + 1n} {vdd}
+ {t1 + 20*period + period/8} {vdd} {t1 + 20*period + period/8 + 1n} {vdd + step}
+ {t1 + 21*period + period/8} {vdd + step} {t1 + 21*period + period/8 + 1n} {vdd}
+ {t1 + 22*period + 5*period/8} {vdd} {t1 + 22*period + 5*period/8 + 1n} {vdd + step}
+ {t1 + 23*period + 5*period/8} {vdd + step} {t1 + 23*period + 5*period/8 + 1n} {vdd})

* CLOCK, PHASES, BIAS
* The clock and enable come from the quiet supply of the logic around the macro.
vlogic vlogic 0 pwl(0 0 {t_ramp} {vdd})
vclk clk_source 0 pulse(0 {vdd} {3*period} 1n 1n {period/2 - 1n} {period})
rclk clk_source clk 200
vpd pd_source 0 0
rpd pd_source pd 200
ren bias_en vlogic 200
xphases vdd 0 clk pd p1 p1b p2 p2b p1d p1db p2d p2db clock_phases
xbias vdd 0 bias_en ib_int1 ib_int2 ib_dac1 ib_dac2 ib_comp bias_ref

* RESET
vrst rst_source 0 pwl(0 0 {t_ramp} {vdd} {t1 + period/8} {vdd} {t1 + period/8 + 1n} 0)
rrst rst_source rst 200

* INPUT SOURCE
* Each leg is a current source with 1 MOhm and 2 pF. The input changes in the middle of p2.
* Clocks 1 and 2 take the state to +2.7 FS, 9 to 11 to -2.7 FS, 18 and 19 back to zero, and
* between them the input equals the feedback, so the state is held.
.param ts = {t1 - period/4}
iinp 0 inp_source pwl(0 0
+ {ts} 0 {ts + 1n} {0.35*fs/2}
+ {ts + 2*period} {0.35*fs/2} {ts + 2*period + 1n} {-fs/2}
+ {ts + 8*period} {-fs/2} {ts + 8*period + 1n} {-0.8*fs/2}
+ {ts + 11*period} {-0.8*fs/2} {ts + 11*period + 1n} {fs/2}
+ {ts + 17*period} {fs/2} {ts + 17*period + 1n} {0.35*fs/2}
+ {ts + 19*period} {0.35*fs/2} {ts + 19*period + 1n} {-fs/2})
rinp inp_source 0 1meg
cinp inp_source 0 2p
iinn 0 inn_source pwl(0 0
+ {ts} 0 {ts + 1n} {-0.35*fs/2}
+ {ts + 2*period} {-0.35*fs/2} {ts + 2*period + 1n} {fs/2}
+ {ts + 8*period} {fs/2} {ts + 8*period + 1n} {0.8*fs/2}
+ {ts + 11*period} {0.8*fs/2} {ts + 11*period + 1n} {-fs/2}
+ {ts + 17*period} {-fs/2} {ts + 17*period + 1n} {-0.35*fs/2}
+ {ts + 19*period} {-0.35*fs/2} {ts + 19*period + 1n} {fs/2})
rinn inn_source 0 1meg
cinn inn_source 0 2p

* FEEDBACK
* The DACs are steered by sources, so the states follow a plan, with y = -1 in clocks 1 to 8
* and 18 to 25 and y = +1 in clocks 9 to 17. d moves from 2.2 ns to 2.8 ns after p1 falls, where
* the comparator's y moves. p1 falls 1.6 ns after the clock at tt (1.3 ns at ff, 2.1 ns at ss).
.param td = {t1 + period/2 + 3.8n}
.param tde = 0.6n
vd1 d1_source 0 pwl(0 0 {td + 8*period} 0 {td + 8*period + tde} {vdd} {td + 17*period} {vdd} {td + 17*period + tde} 0)
rd1 d1_source d1 200
vd1b d1b_source 0 pwl(0 0 {t_ramp} {vdd} {td + 8*period} {vdd} {td + 8*period + tde} 0 {td + 17*period} 0 {td + 17*period + tde} {vdd})
rd1b d1b_source d1b 200
xdac1 vdd 0 d1 d1b p2d p2db fb1p fb1n ib_dac1 current_dac

* DUT AND ITS LOAD
xint1 vdd 0 inp_source inn_source fb1p fb1n v1p v1n p1 p1b p2 p2b p1d p1db p2d p2db rst ib_int1 si_integrator1
vout_p v1p v1p_load 0
vout_n v1n v1n_load 0
xint2 vdd 0 v1p_load v1n_load fb2p fb2n v2p v2n p1 p1b p2 p2b p1d p1db p2d p2db rst ib_int2 si_integrator2
* The second DAC alternates, which keeps the second state within +-1 FS.
vd2 d2_source 0 pulse(0 {vdd} {td} {tde} {tde} {period - tde} {2*period})
rd2 d2_source d2 200
vd2b d2b_source 0 pulse({vdd} 0 {td} {tde} {tde} {period - tde} {2*period})
rd2b d2b_source d2b 200
xdac2 vdd 0 d2 d2b p2d p2db fb2p fb2n ib_dac2 current_dac

* QUANTIZER
* The comparator loads si_integrator2 and the comparator bias line. Its decision steers nothing.
xcomparator vdd 0 v2p v2n p1 p1b p1d p1db p2d p2db rst y yb ib_comp comparator

* WIRE LOADS
cw_inp inp_source 0 50f
cw_inn inn_source 0 50f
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

* Gear integration, because trapezoidal steps leave an alternating error on the current
* through a zero-volt ammeter after a sharp edge, which reads as a shift of several %FS.
* KLU gives the same shifts within 0.003 %FS in three quarters of the CPU time.
.options method=gear klu

.control
set num_threads=1
save i(vout_p) i(vout_n) v(vdd)
tran 0.5n $&t_end
rusage time
alterparam step = 0
reset
rusage time
tran 0.5n $&t_end
rusage time

* SUPPLY EDGES
* Edges are taken from v(vdd) itself, as crossings of the level halfway up the step.
setplot tran1
let threshold = supply + step_size/2
let above = v(vdd) gt threshold
let points = length(above)
let edges = abs(above[1,points - 1] - above[0,points - 2])
let edge_time = time[1,points - 1]
let steps_seen = mean(edges)*length(edges)
setplot tran2
let threshold = supply + step_size/2
let above = v(vdd) gt threshold
let points = length(above)
let quiet_steps_seen = mean(abs(above[1,points - 1] - above[0,points - 2]))*(points - 1)
let settled = time gt t_ramp
let quiet_supply_span_mv = 1e3*(vecmax(settled*v(vdd)) - vecmin(settled*v(vdd) + (1 - settled)*supply))
let steps_seen = tran1.steps_seen

* SHIFT
* The output copy is read at the end of each p1, where si_integrator2 samples it. Each shift is
* the change of (stepped minus quiet) output since the last sample before the latest step, so
* a step that moves the held state counts once and a slow recovery counts in full.
let a = 0.5
let worst = 0
let difference_ref = 0
let difference_last = 0
let crowded = 0
let k = 1
repeat 25
  let t_sample = t1 + (k - 0.5)*period - 3n
  set sample_time = "$&t_sample"
  setplot tran1
  meas tran stepped_p find i(vout_p) at=$sample_time
  meas tran stepped_n find i(vout_n) at=$sample_time
  setplot tran2
  meas tran quiet_p find i(vout_p) at=$sample_time
  meas tran quiet_n find i(vout_n) at=$sample_time
  let difference = (tran1.stepped_p - tran1.stepped_n) - (quiet_p - quiet_n)
  let t_before = t_sample - period
  let window = (tran1.edge_time gt t_before)*(tran1.edge_time le t_sample)
  let edges_here = mean(tran1.edges*window)*length(window)
  if edges_here > 1
    let crowded = crowded + 1
  end
  if edges_here > 0
    let difference_ref = difference_last
  end
  let shift = abs(difference - difference_ref)
  let shift_pct = 100*shift/(a*fs)
  echo "clock $&k edges $&edges_here shift_pct $&shift_pct"
  if shift > worst
    let worst = shift
  end
  let difference_last = difference
  let k = k + 1
end

* Twelve edges in twelve clocks, none in the quiet run and a flat quiet supply, or the figure
* is left unprinted and the run fails.
echo "steps_seen = $&steps_seen"
echo "quiet_steps_seen = $&quiet_steps_seen"
echo "quiet_supply_span_mv = $&quiet_supply_span_mv"
let valid = (abs(steps_seen - 12) lt 0.5)*(crowded lt 0.5)*(quiet_steps_seen lt 0.5)*(quiet_supply_span_mv lt 1)
if valid > 0
  let output_shift_pct = 100*worst/(a*fs)
  echo "output_shift_pct = $&output_shift_pct"
end
.endc

.end
