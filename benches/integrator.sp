si_integrator1 transfer and headroom, loaded by si_integrator2, fed as in the modulator

.param period = 408.163n
.param fs = 6.5u
* Twelve clocks of reset give bias_ref its start-up time before the first test clock.
.param t1 = {12*period}
* p1 falls 1.2 to 1.9 ns after clk starts to fall at tt, ss and ff, and the comparator decides
* 2.2 to 2.8 ns after that, so the bench's DAC data change 4 ns after the clk edge.
.param t_decide = {period/2 + 4n}
.param t_edge = 0.2n
.param t_end = {t1 + 11*period}
.csparam period = {period}
.csparam fs = {fs}
.csparam t1 = {t1}
.csparam t_end = {t_end}

* SUPPLY, CLOCK, BIAS
* The run starts from zero with the supply ramping, so no operating point is needed.
vdd vdd 0 pwl(0 0 200n {vdd})
* The clock starts once the supply is up, on the same period grid.
vclk clk_source 0 pulse(0 {vdd} {2*period} 1n 1n {period/2 - 1n} {period})
rclk clk_source clk 200
vpd pd_source 0 0
rpd pd_source pd 200
vbias_en bias_en 0 pwl(0 0 200n {vdd})
xphases vdd 0 clk pd p1 p1b p2 p2b p1d p1db p2d p2db clock_phases
xbias vdd 0 bias_en ib_int1 ib_int2 ib_dac1 ib_dac2 ib_comp bias_ref

* RESET
* Released during p1 of the first test clock, while pair A samples and pair B holds zero.
vrst rst_source 0 pwl(0 0 200n {vdd} {t1 + period/8} {vdd} {t1 + period/8 + 1n} 0)
rrst rst_source rst 200

* INPUT SOURCE
* Each leg is a current source with 1 MOhm and 2 pF. The input changes in the middle of p2, and
* clock k holds x = 0.65, 0.65, -1, -0.65, -0.65, -0.65, -0.65, 1, 0.65, 0.65 FS.
.param x1 = 0.65
.param x2 = 0.65
.param x3 = -1
.param x4 = -0.65
.param x5 = -0.65
.param x6 = -0.65
.param x7 = -0.65
.param x8 = 1
.param x9 = 0.65
.param x10 = 0.65
.param ts = {t1 - period/4}
iinp 0 inp_source pwl(0 0
+ {ts} 0 {ts + 1n} {x1*fs/2}
+ {ts + period} {x1*fs/2} {ts + period + 1n} {x2*fs/2}
+ {ts + 2*period} {x2*fs/2} {ts + 2*period + 1n} {x3*fs/2}
+ {ts + 3*period} {x3*fs/2} {ts + 3*period + 1n} {x4*fs/2}
+ {ts + 4*period} {x4*fs/2} {ts + 4*period + 1n} {x5*fs/2}
+ {ts + 5*period} {x5*fs/2} {ts + 5*period + 1n} {x6*fs/2}
+ {ts + 6*period} {x6*fs/2} {ts + 6*period + 1n} {x7*fs/2}
+ {ts + 7*period} {x7*fs/2} {ts + 7*period + 1n} {x8*fs/2}
+ {ts + 8*period} {x8*fs/2} {ts + 8*period + 1n} {x9*fs/2}
+ {ts + 9*period} {x9*fs/2} {ts + 9*period + 1n} {x10*fs/2}
+ {ts + 10*period} {x10*fs/2} {ts + 10*period + 1n} 0)
rinp inp_source 0 1meg
cinp inp_source 0 2p
iinn 0 inn_source pwl(0 0
+ {ts} 0 {ts + 1n} {-x1*fs/2}
+ {ts + period} {-x1*fs/2} {ts + period + 1n} {-x2*fs/2}
+ {ts + 2*period} {-x2*fs/2} {ts + 2*period + 1n} {-x3*fs/2}
+ {ts + 3*period} {-x3*fs/2} {ts + 3*period + 1n} {-x4*fs/2}
+ {ts + 4*period} {-x4*fs/2} {ts + 4*period + 1n} {-x5*fs/2}
+ {ts + 5*period} {-x5*fs/2} {ts + 5*period + 1n} {-x6*fs/2}
+ {ts + 6*period} {-x6*fs/2} {ts + 6*period + 1n} {-x7*fs/2}
+ {ts + 7*period} {-x7*fs/2} {ts + 7*period + 1n} {-x8*fs/2}
+ {ts + 8*period} {-x8*fs/2} {ts + 8*period + 1n} {-x9*fs/2}
+ {ts + 9*period} {-x9*fs/2} {ts + 9*period + 1n} {-x10*fs/2}
+ {ts + 10*period} {-x10*fs/2} {ts + 10*period + 1n} 0)
rinn inn_source 0 1meg
cinn inn_source 0 2p
vinp inp_source inp 0
vinn inn_source inn 0

* FEEDBACK
* With y = 2d - 1 the clocks take y = -1, -1, -1, 1, 1, 1, 1, 1, -1, -1, so the state of
* si_integrator1 runs 1.65, 3.3, 3.3, 1.65, 0, -1.65, -3.3, -3.3, -1.65, 0 FS.
.param td = {t1 + t_decide}
vd1 d1_source 0 pwl(0 0 {td + 3*period} 0 {td + 3*period + t_edge} {vdd} {td + 8*period} {vdd} {td + 8*period + t_edge} 0)
rd1 d1_source d1 200
vd1b d1b_source 0 pwl(0 0 200n {vdd} {td + 3*period} {vdd} {td + 3*period + t_edge} 0 {td + 8*period} 0 {td + 8*period + t_edge} {vdd})
rd1b d1b_source d1b 200
xdac1 vdd 0 d1 d1b p2d p2db fb1p_dac fb1n_dac ib_dac1 current_dac
vfbp fb1p_dac fb1p 0
vfbn fb1n_dac fb1n 0

* DUT AND ITS LOAD
xint1 vdd 0 inp inn fb1p fb1n v1p v1n p1 p1b p2 p2b p1d p1db p2d p2db rst ib_int1 si_integrator1
vout_p v1p v1p_load 0
vout_n v1n v1n_load 0
xint2 vdd 0 v1p_load v1n_load fb2p fb2n v2p v2n p1 p1b p2 p2b p1d p1db p2d p2db rst ib_int2 si_integrator2

* The second DAC keeps the state of si_integrator2 within 2.2 FS, with
* y2 = 1, -1, 1, 1, 1, 1, 1, -1, -1, -1.
vd2 d2_source 0 pwl(0 0 200n {vdd} {td + period} {vdd} {td + period + t_edge} 0 {td + 2*period} 0 {td + 2*period + t_edge} {vdd}
+ {td + 7*period} {vdd} {td + 7*period + t_edge} 0)
rd2 d2_source d2 200
vd2b d2b_source 0 pwl(0 0 {td + period} 0 {td + period + t_edge} {vdd} {td + 2*period} {vdd} {td + 2*period + t_edge} 0
+ {td + 7*period} 0 {td + 7*period + t_edge} {vdd})
rd2b d2b_source d2b 200
xdac2 vdd 0 d2 d2b p2d p2db fb2p fb2n ib_dac2 current_dac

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

* Gear integration, because trapezoidal steps ring on the ammeter currents of the output
* nodes by a few hundred nA at ff and read as transfer error.
.options method=gear

.control
set num_threads=1
save i(vinp) i(vinn) i(vfbp) i(vfbn) i(vout_p) i(vout_n) i(vdd)
save @m.xint1.xmpp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xint1.xmpp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xint1.xmpn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xint1.xmpn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xint1.xmgp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xint1.xmgp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xint1.xmgn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xint1.xmgn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xint1.xmop.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xint1.xmop.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xint1.xmon.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xint1.xmon.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xint1.xmap.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xint1.xmap.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xint1.xman.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xint1.xman.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xint1.xmbp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xint1.xmbp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xint1.xmbn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xint1.xmbn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xint1.xmcp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xint1.xmcp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xint1.xmcn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xint1.xmcn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xint1.xmta.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xmta.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xmtb.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xmtb.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xmnp.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xmnp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xint1.xmnn.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xmnn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint2.xmop.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xint2.xmop.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xint2.xmon.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xint2.xmon.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran 0.5n $&t_end uic
rusage time

* TRANSFER
* Clock k samples the input just before p1 falls and the feedback just before p2 falls. The
* output copy of the resulting state is read at the end of the next p1, where si_integrator2
* samples it. Each step is held against the input and feedback currents that actually reached
* the pins, so the source impedance and the DAC's own error stay out of the figure.
* Every measure has its own name, because a failed measure would keep an old value.
let a = 0.5
let gain_error = 0
let state_loss = 0
let error_sum = 0
let k = 0
let t_out = t1 + period/2 - 3n
meas tran out_p_0 find i(vout_p) at=$&t_out
meas tran out_n_0 find i(vout_n) at=$&t_out
let out_last = out_p_0 - out_n_0
repeat 10
  let k = k + 1
  let t_in = t1 + (k - 1)*period + period/2 - 3n
  let t_fb = t1 + k*period - 3n
  let t_out = t1 + k*period + period/2 - 3n
  meas tran in_p_$&k find i(vinp) at=$&t_in
  meas tran in_n_$&k find i(vinn) at=$&t_in
  meas tran fb_p_$&k find i(vfbp) at=$&t_fb
  meas tran fb_n_$&k find i(vfbn) at=$&t_fb
  meas tran out_p_$&k find i(vout_p) at=$&t_out
  meas tran out_n_$&k find i(vout_n) at=$&t_out
  let input = in_p_$&k - in_n_$&k
  let feedback = fb_p_$&k - fb_n_$&k
  let out_now = out_p_$&k - out_n_$&k
  let ideal = a*(input - feedback)
  let error = out_now - out_last - ideal
  let error_sum = error_sum + error
  let input_ua = input*1e6
  let feedback_ua = feedback*1e6
  let output_ua = out_now*1e6
  let error_na = error*1e9
  echo "clock $&k input_ua $&input_ua feedback_ua $&feedback_ua output_ua $&output_ua error_na $&error_na"
  if abs(ideal) > 0.25*a*fs
    let relative = abs(error/ideal)
    if relative > gain_error
      let gain_error = relative
    end
  else
    let relative = abs(error/out_last)
    if relative > state_loss
      let state_loss = relative
    end
  end
  let out_last = out_now
end
let transfer_error_pct = 100*gain_error
if state_loss > gain_error
  let transfer_error_pct = 100*state_loss
end
let gain_error_pct = 100*gain_error
let state_loss_pct = 100*state_loss
echo "transfer_error_pct = $&transfer_error_pct"
echo "gain_error_pct = $&gain_error_pct"
echo "state_loss_pct = $&state_loss_pct"

* OFFSET
* The ten steps and the ten states before them both sum to zero, so the mean step error is
* what the integrator adds each clock at zero signal. Divided by a, it is the input offset.
let input_offset_pct = 100*(error_sum/10)/(a*fs)
echo "input_offset_pct = $&input_offset_pct"

* SUPPLY
meas tran i_supply avg i(vdd) from=$&t1 to=$&t_end
let bench_supply_ua = -i_supply*1e6
echo "bench_supply_ua = $&bench_supply_ua"

* HEADROOM OF THE SECOND OUTPUT SOURCES
* Vds minus Vdsat of si_integrator2's output sources, which the comparator loads, the least
* value at the end of every half period of the test clocks, 3 ns before p1 or p2 falls and the
* comparator latches, so the switching edges do not count.
let headroom_second_xmop = abs(@m.xint2.xmop.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xint2.xmop.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom_second_xmon = abs(@m.xint2.xmon.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xint2.xmon.msky130_fd_pr__pfet_01v8_lvt[vdsat])
foreach device second_xmop second_xmon
  let margin_$device = 10
  let k = 0
  repeat 20
    let t_half = t1 + (k + 1)*period/2 - 3n
    meas tran margin_{$device}_{$&k} find headroom_$device at=$&t_half
    let margin_now = margin_{$device}_{$&k}
    if margin_now < margin_$device
      let margin_$device = margin_now
    end
    let k = k + 1
  end
end
let margin_mv = 1e3*margin_second_xmop
echo "vds_margin_second_output_source_p_mv = $&margin_mv"
let margin_mv = 1e3*margin_second_xmon
echo "vds_margin_second_output_source_n_mv = $&margin_mv"

* HEADROOM OF SI_INTEGRATOR1
* The extracted netlist numbers its devices afresh, so the Makefile writes the deck that judges
* the drawn block without this section and its probes.
* Vds minus Vdsat of each main device, the least value at the end of every half period of the
* test clocks, 3 ns before p1 or p2 falls and the comparator latches, so the switching edges
* do not count. The level shifters T_L are diodes, always saturated, and are left out.
let headroom_xmpp = abs(@m.xint1.xmpp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xint1.xmpp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom_xmpn = abs(@m.xint1.xmpn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xint1.xmpn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom_xmgp = abs(@m.xint1.xmgp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xint1.xmgp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom_xmgn = abs(@m.xint1.xmgn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xint1.xmgn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom_xmop = abs(@m.xint1.xmop.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xint1.xmop.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom_xmon = abs(@m.xint1.xmon.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xint1.xmon.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom_xmap = abs(@m.xint1.xmap.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xint1.xmap.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let headroom_xman = abs(@m.xint1.xman.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xint1.xman.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let headroom_xmbp = abs(@m.xint1.xmbp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xint1.xmbp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let headroom_xmbn = abs(@m.xint1.xmbn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xint1.xmbn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let headroom_xmcp = abs(@m.xint1.xmcp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xint1.xmcp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let headroom_xmcn = abs(@m.xint1.xmcn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xint1.xmcn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let headroom_xmta = abs(@m.xint1.xmta.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint1.xmta.msky130_fd_pr__nfet_01v8[vdsat])
let headroom_xmtb = abs(@m.xint1.xmtb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint1.xmtb.msky130_fd_pr__nfet_01v8[vdsat])
let headroom_xmnp = abs(@m.xint1.xmnp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint1.xmnp.msky130_fd_pr__nfet_01v8[vdsat])
let headroom_xmnn = abs(@m.xint1.xmnn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint1.xmnn.msky130_fd_pr__nfet_01v8[vdsat])
foreach device xmpp xmpn xmgp xmgn xmap xman xmbp xmbn xmta xmtb xmnp xmnn xmcp xmcn xmop xmon
  let margin_$device = 10
  let k = 0
  repeat 20
    let t_half = t1 + (k + 1)*period/2 - 3n
    meas tran margin_{$device}_{$&k} find headroom_$device at=$&t_half
    let margin_now = margin_{$device}_{$&k}
    if margin_now < margin_$device
      let margin_$device = margin_now
    end
    let k = k + 1
  end
end
let margin_mv = 1e3*margin_xmpp
echo "vds_margin_source_p_mv = $&margin_mv"
let margin_mv = 1e3*margin_xmpn
echo "vds_margin_source_n_mv = $&margin_mv"
let margin_mv = 1e3*margin_xmgp
echo "vds_margin_grounded_gate_p_mv = $&margin_mv"
let margin_mv = 1e3*margin_xmgn
echo "vds_margin_grounded_gate_n_mv = $&margin_mv"
let margin_mv = 1e3*margin_xmap
echo "vds_margin_memory_a_p_mv = $&margin_mv"
let margin_mv = 1e3*margin_xman
echo "vds_margin_memory_a_n_mv = $&margin_mv"
let margin_mv = 1e3*margin_xmbp
echo "vds_margin_memory_b_p_mv = $&margin_mv"
let margin_mv = 1e3*margin_xmbn
echo "vds_margin_memory_b_n_mv = $&margin_mv"
let margin_mv = 1e3*margin_xmta
echo "vds_margin_tail_a_mv = $&margin_mv"
let margin_mv = 1e3*margin_xmtb
echo "vds_margin_tail_b_mv = $&margin_mv"
let margin_mv = 1e3*margin_xmnp
echo "vds_margin_cmfb_p_mv = $&margin_mv"
let margin_mv = 1e3*margin_xmnn
echo "vds_margin_cmfb_n_mv = $&margin_mv"
let margin_mv = 1e3*margin_xmcp
echo "vds_margin_output_copy_p_mv = $&margin_mv"
let margin_mv = 1e3*margin_xmcn
echo "vds_margin_output_copy_n_mv = $&margin_mv"
let margin_mv = 1e3*margin_xmop
echo "vds_margin_output_source_p_mv = $&margin_mv"
let margin_mv = 1e3*margin_xmon
echo "vds_margin_output_source_n_mv = $&margin_mv"
.endc

.end
