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

* HEADROOM REPLICAS OF SI_INTEGRATOR1
* The extracted netlist numbers its devices afresh, so each main device of si_integrator1 has a
* replica outside the block, of its finger size, on its terminal voltages through unity
* buffers, supply and ports included. A replica's Vds minus Vdsat is the device's, on the
* schematic and the drawn block alike, and the replicas load nothing.
ehead_vbp head_vbp 0 xint1.vbp 0 1
ehead_gga_out_p head_gga_out_p 0 xint1.gga_out_p 0 1
ehead_vgg head_vgg 0 xint1.vgg 0 1
ehead_gga_out_n head_gga_out_n 0 xint1.gga_out_n 0 1
ehead_gap head_gap 0 xint1.gap 0 1
ehead_xa head_xa 0 xint1.xa 0 1
ehead_gan head_gan 0 xint1.gan 0 1
ehead_gbp head_gbp 0 xint1.gbp 0 1
ehead_xb head_xb 0 xint1.xb 0 1
ehead_gbn head_gbn 0 xint1.gbn 0 1
ehead_ibf head_ibf 0 xint1.ibf 0 1
ehead_cmfb_gate head_cmfb_gate 0 xint1.cmfb_gate 0 1
ehead_xc head_xc 0 xint1.xc 0 1
ehead_sp head_sp 0 xint1.sp 0 1
ehead_vsn head_vsn 0 xint1.vsn 0 1
ehead_sn head_sn 0 xint1.sn 0 1
ehead_vcn head_vcn 0 xint1.vcn 0 1
ehead_rs head_rs 0 xint1.rs 0 1
ehead_gs head_gs 0 xint1.gs 0 1
ehead_vr head_vr 0 xint1.vr 0 1
ehead_q head_q 0 xint1.q 0 1
ehead_vdd head_vdd 0 vdd 0 1
ehead_fb1p head_fb1p 0 fb1p 0 1
ehead_fb1n head_fb1n 0 fb1n 0 1
ehead_v1p head_v1p 0 v1p 0 1
ehead_v1n head_v1n 0 v1n 0 1
xhead_source_p head_fb1p head_vbp head_vdd head_vdd sky130_fd_pr__pfet_01v8 L=3 W=10.5 nf=1
xhead_source_n head_fb1n head_vbp head_vdd head_vdd sky130_fd_pr__pfet_01v8 L=3 W=10.5 nf=1
xhead_grounded_gate_p head_gga_out_p head_vgg head_fb1p head_vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=160 nf=16
xhead_grounded_gate_n head_gga_out_n head_vgg head_fb1n head_vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=160 nf=16
xhead_memory_a_p head_fb1p head_gap head_xa 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=3 nf=1
xhead_memory_a_n head_fb1n head_gan head_xa 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=3 nf=1
xhead_memory_b_p head_fb1p head_gbp head_xb 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=3 nf=1
xhead_memory_b_n head_fb1n head_gbn head_xb 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=3 nf=1
xhead_tail_a head_xa head_ibf 0 0 sky130_fd_pr__nfet_01v8 L=2 W=3 nf=1
xhead_tail_b head_xb head_ibf 0 0 sky130_fd_pr__nfet_01v8 L=2 W=3 nf=1
xhead_cmfb_p head_fb1p head_cmfb_gate 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
xhead_cmfb_n head_fb1n head_cmfb_gate 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
xhead_output_copy_p head_v1p head_gbp head_xc 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=3 nf=1
xhead_output_copy_n head_v1n head_gbn head_xc 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=3 nf=1
xhead_output_source_p head_v1p head_vbp head_vdd head_vdd sky130_fd_pr__pfet_01v8 L=3 W=10.5 nf=1
xhead_output_source_n head_v1n head_vbp head_vdd head_vdd sky130_fd_pr__pfet_01v8 L=3 W=10.5 nf=1
xhead_gga_sink_p head_sp head_vsn 0 0 sky130_fd_pr__nfet_01v8 L=6 W=1 nf=1
xhead_gga_sink_n head_sn head_vsn 0 0 sky130_fd_pr__nfet_01v8 L=6 W=1 nf=1
xhead_gga_cascode_p head_gga_out_p head_vcn head_sp 0 sky130_fd_pr__nfet_01v8 L=0.5 W=21 nf=7
xhead_gga_cascode_n head_gga_out_n head_vcn head_sn 0 sky130_fd_pr__nfet_01v8 L=0.5 W=21 nf=7
xhead_shifter_sink_a head_xa head_ibf 0 0 sky130_fd_pr__nfet_01v8 L=4 W=3 nf=1
xhead_shifter_sink_b head_xb head_ibf 0 0 sky130_fd_pr__nfet_01v8 L=4 W=3 nf=1
xhead_copy_tail head_xc head_ibf 0 0 sky130_fd_pr__nfet_01v8 L=2 W=3 nf=1
xhead_replica_sink head_rs head_ibf 0 0 sky130_fd_pr__nfet_01v8 L=2 W=3 nf=1
xhead_gate_bias_sink head_gs head_ibf 0 0 sky130_fd_pr__nfet_01v8 L=2 W=3 nf=1
xhead_replica_source head_vr head_vbp head_vdd head_vdd sky130_fd_pr__pfet_01v8 L=3 W=10.5 nf=1
xhead_replica_cascode head_vbp head_vgg head_vr head_vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=160 nf=16
xhead_pseudo_load_source head_q head_vbp head_vdd head_vdd sky130_fd_pr__pfet_01v8 L=3 W=10.5 nf=1

* Gear integration, because trapezoidal steps ring on the ammeter currents of the output
* nodes by a few hundred nA at ff and read as transfer error.
.options method=gear

.control
set num_threads=1
save i(vinp) i(vinn) i(vfbp) i(vfbn) i(vout_p) i(vout_n) i(vdd)
save @m.xhead_source_p.msky130_fd_pr__pfet_01v8[vds] @m.xhead_source_p.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xhead_source_n.msky130_fd_pr__pfet_01v8[vds] @m.xhead_source_n.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xhead_grounded_gate_p.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xhead_grounded_gate_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xhead_grounded_gate_n.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xhead_grounded_gate_n.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xhead_memory_a_p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xhead_memory_a_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xhead_memory_a_n.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xhead_memory_a_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xhead_memory_b_p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xhead_memory_b_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xhead_memory_b_n.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xhead_memory_b_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xhead_tail_a.msky130_fd_pr__nfet_01v8[vds] @m.xhead_tail_a.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xhead_tail_b.msky130_fd_pr__nfet_01v8[vds] @m.xhead_tail_b.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xhead_cmfb_p.msky130_fd_pr__nfet_01v8[vds] @m.xhead_cmfb_p.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xhead_cmfb_n.msky130_fd_pr__nfet_01v8[vds] @m.xhead_cmfb_n.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xhead_output_copy_p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xhead_output_copy_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xhead_output_copy_n.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xhead_output_copy_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xhead_output_source_p.msky130_fd_pr__pfet_01v8[vds] @m.xhead_output_source_p.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xhead_output_source_n.msky130_fd_pr__pfet_01v8[vds] @m.xhead_output_source_n.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xhead_gga_sink_p.msky130_fd_pr__nfet_01v8[vds] @m.xhead_gga_sink_p.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xhead_gga_sink_n.msky130_fd_pr__nfet_01v8[vds] @m.xhead_gga_sink_n.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xhead_gga_cascode_p.msky130_fd_pr__nfet_01v8[vds] @m.xhead_gga_cascode_p.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xhead_gga_cascode_n.msky130_fd_pr__nfet_01v8[vds] @m.xhead_gga_cascode_n.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xhead_shifter_sink_a.msky130_fd_pr__nfet_01v8[vds] @m.xhead_shifter_sink_a.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xhead_shifter_sink_b.msky130_fd_pr__nfet_01v8[vds] @m.xhead_shifter_sink_b.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xhead_copy_tail.msky130_fd_pr__nfet_01v8[vds] @m.xhead_copy_tail.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xhead_replica_sink.msky130_fd_pr__nfet_01v8[vds] @m.xhead_replica_sink.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xhead_gate_bias_sink.msky130_fd_pr__nfet_01v8[vds] @m.xhead_gate_bias_sink.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xhead_replica_source.msky130_fd_pr__pfet_01v8[vds] @m.xhead_replica_source.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xhead_replica_cascode.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xhead_replica_cascode.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xhead_pseudo_load_source.msky130_fd_pr__pfet_01v8[vds] @m.xhead_pseudo_load_source.msky130_fd_pr__pfet_01v8[vdsat]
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
* Vds minus Vdsat of each replica, the least value at the end of every half period of the
* test clocks, 3 ns before p1 or p2 falls and the comparator latches, so the switching edges
* do not count. The level shifters T_L and the bias diodes are always saturated and are left out.
let headroom_source_p = abs(@m.xhead_source_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xhead_source_p.msky130_fd_pr__pfet_01v8[vdsat])
let headroom_source_n = abs(@m.xhead_source_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xhead_source_n.msky130_fd_pr__pfet_01v8[vdsat])
let headroom_grounded_gate_p = abs(@m.xhead_grounded_gate_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xhead_grounded_gate_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom_grounded_gate_n = abs(@m.xhead_grounded_gate_n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xhead_grounded_gate_n.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom_memory_a_p = abs(@m.xhead_memory_a_p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xhead_memory_a_p.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let headroom_memory_a_n = abs(@m.xhead_memory_a_n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xhead_memory_a_n.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let headroom_memory_b_p = abs(@m.xhead_memory_b_p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xhead_memory_b_p.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let headroom_memory_b_n = abs(@m.xhead_memory_b_n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xhead_memory_b_n.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let headroom_tail_a = abs(@m.xhead_tail_a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xhead_tail_a.msky130_fd_pr__nfet_01v8[vdsat])
let headroom_tail_b = abs(@m.xhead_tail_b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xhead_tail_b.msky130_fd_pr__nfet_01v8[vdsat])
let headroom_cmfb_p = abs(@m.xhead_cmfb_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xhead_cmfb_p.msky130_fd_pr__nfet_01v8[vdsat])
let headroom_cmfb_n = abs(@m.xhead_cmfb_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xhead_cmfb_n.msky130_fd_pr__nfet_01v8[vdsat])
let headroom_output_copy_p = abs(@m.xhead_output_copy_p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xhead_output_copy_p.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let headroom_output_copy_n = abs(@m.xhead_output_copy_n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xhead_output_copy_n.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let headroom_output_source_p = abs(@m.xhead_output_source_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xhead_output_source_p.msky130_fd_pr__pfet_01v8[vdsat])
let headroom_output_source_n = abs(@m.xhead_output_source_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xhead_output_source_n.msky130_fd_pr__pfet_01v8[vdsat])
let headroom_gga_sink_p = abs(@m.xhead_gga_sink_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xhead_gga_sink_p.msky130_fd_pr__nfet_01v8[vdsat])
let headroom_gga_sink_n = abs(@m.xhead_gga_sink_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xhead_gga_sink_n.msky130_fd_pr__nfet_01v8[vdsat])
let headroom_gga_cascode_p = abs(@m.xhead_gga_cascode_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xhead_gga_cascode_p.msky130_fd_pr__nfet_01v8[vdsat])
let headroom_gga_cascode_n = abs(@m.xhead_gga_cascode_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xhead_gga_cascode_n.msky130_fd_pr__nfet_01v8[vdsat])
let headroom_shifter_sink_a = abs(@m.xhead_shifter_sink_a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xhead_shifter_sink_a.msky130_fd_pr__nfet_01v8[vdsat])
let headroom_shifter_sink_b = abs(@m.xhead_shifter_sink_b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xhead_shifter_sink_b.msky130_fd_pr__nfet_01v8[vdsat])
let headroom_copy_tail = abs(@m.xhead_copy_tail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xhead_copy_tail.msky130_fd_pr__nfet_01v8[vdsat])
let headroom_replica_sink = abs(@m.xhead_replica_sink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xhead_replica_sink.msky130_fd_pr__nfet_01v8[vdsat])
let headroom_gate_bias_sink = abs(@m.xhead_gate_bias_sink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xhead_gate_bias_sink.msky130_fd_pr__nfet_01v8[vdsat])
let headroom_replica_source = abs(@m.xhead_replica_source.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xhead_replica_source.msky130_fd_pr__pfet_01v8[vdsat])
let headroom_replica_cascode = abs(@m.xhead_replica_cascode.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xhead_replica_cascode.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom_pseudo_load_source = abs(@m.xhead_pseudo_load_source.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xhead_pseudo_load_source.msky130_fd_pr__pfet_01v8[vdsat])
foreach device source_p source_n grounded_gate_p grounded_gate_n memory_a_p memory_a_n memory_b_p memory_b_n tail_a tail_b cmfb_p cmfb_n output_copy_p output_copy_n output_source_p output_source_n gga_sink_p gga_sink_n gga_cascode_p gga_cascode_n shifter_sink_a shifter_sink_b copy_tail replica_sink gate_bias_sink replica_source replica_cascode pseudo_load_source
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
  let margin_mv = 1e3*margin_$device
  echo "vds_margin_{$device}_mv = $&margin_mv"
end
.endc

.end
