si_dsm analog core converting DC inputs of +40% and -40% of full scale, for the model comparison

.param period = 408.163n
.param t_bias = 100n
.param t_clock = {t_bias + period}
* The sequencer's count flops release int_reset at the tenth rising edge of the gated clock.
.param t_reset = {t_clock + 9*period + 0.5n}
.param settle = 8
.param window = 200
.param t_flip = {t_reset + (settle + window + 2)*period}
.param t_end = {t_flip + (settle + window + 3)*period}
.param i_leg = 1.3u
.csparam period = {period}
.csparam t_end = {t_end}

* SUPPLY AND CORE
* The core starts in power-down with the supply up. The sequencer's outputs come from sources
* through 200 Ohm with the timing that its release from power-down gives.
vdd vdd 0 {vdd}
xcore iinp iinn clk_gated 0 bias_en int_reset y yb vdd 0 si_dsm_core

* CONTROLS
vclk clk_source 0 pulse(0 {vdd} {t_clock} 1n 1n {period/2 - 1n} {period})
rclk clk_source clk_gated 200
vbias_en bias_en_source 0 pwl(0 0 {t_bias} 0 {t_bias + 1n} {vdd})
rbias_en bias_en_source bias_en 200
vreset reset_source 0 pwl(0 {vdd} {t_reset} {vdd} {t_reset + 1n} 0)
rreset reset_source int_reset 200

* INPUT SOURCE
* Each leg is a current source with 1 MOhm and 2 pF, +40% of full scale and then -40%.
iinp 0 iinp pwl(0 {i_leg} {t_flip} {i_leg} {t_flip + 1n} {-i_leg})
rinp iinp 0 1meg
cinp iinp 0 2p
iinn 0 iinn pwl(0 {-i_leg} {t_flip} {-i_leg} {t_flip + 1n} {i_leg})
rinn iinn 0 1meg
cinn iinn 0 2p
* Bench marker of the differential input in uA
vmark mark 0 pwl(0 {2*i_leg*1e6} {t_flip} {2*i_leg*1e6} {t_flip + 1n} {-2*i_leg*1e6})

* STATE SENSE
* Replicas of the first integrator's held pair B outside the macro, as in the top bench
esense_gbp sense_gbp 0 xcore.xint1.gbp 0 1
esense_gbn sense_gbn 0 xcore.xint1.gbn 0 1
esense_xb sense_xb 0 xcore.xint1.xb 0 1
esense_fbp sense_fbp_source 0 xcore.fb1p 0 1
esense_fbn sense_fbn_source 0 xcore.fb1n 0 1
vsense_bp sense_fbp_source sense_fbp 0
vsense_bn sense_fbn_source sense_fbn 0
xsense_bp sense_fbp sense_gbp sense_xb 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=2 m=2
xsense_bn sense_fbn sense_gbn sense_xb 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=2 m=2

.options klu reltol=2e-3

.control
set num_threads=1
save v(clk_gated) v(y) v(yb) v(mark) i(vsense_bp) i(vsense_bn)
tran 10n $&t_end
rusage time
linearize v(clk_gated) v(y) v(yb) v(mark) i(vsense_bp) i(vsense_bn)
set wr_singlescale
set wr_vecnames
wrdata core_tran.txt v(clk_gated) v(y) v(yb) v(mark) i(vsense_bp) i(vsense_bn)
.endc

.end
