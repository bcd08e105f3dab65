si_dsm model blocks: comparator offset at its input, driven by si_integrator2 in reset

.include @HEADER@
.include @NETLIST@

.param period = 408.163n
.param clocks = @CLOCKS@
* Six clocks give bias_ref its start-up time before the first test clock.
.param t1 = {6*period}
.param t_end = {t1 + clocks*period}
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
* si_integrator2 stays in reset, so its output copy carries the common mode of the loop and no
* differential current. The comparator is released one clock ahead of the test clocks,
* because its first decision after reset went against a test current of -34 nA at ss.
vrst2 rst2_source 0 pwl(0 0 200n {vdd})
rrst2 rst2_source rst2 200
vrst rst_source 0 pwl(0 0 200n {vdd} {t1 - period*7/8} {vdd} {t1 - period*7/8 + 1n} 0)
rrst rst_source rst 200

* DRIVER
* The second DAC steers one way throughout. Steered by the decision, it moved the output of the
* integrator in reset by about 50 nA with the previous decision.
xint2 vdd 0 int2_inp int2_inn fb2p fb2n v2p v2n p1 p1b p2 p2b p1d p1db p2d p2db rst2 ib_int2 si_integrator2
vd2 d2_source 0 pwl(0 0 200n {vdd})
rd2 d2_source d2 200
vd2b d2b_source 0 0
rd2b d2b_source d2b 200
xdac2 vdd 0 d2 d2b p2d p2db fb2p fb2n ib_dac2 current_dac
iint2_inp 0 int2_inp 0
rint2_inp int2_inp 0 1meg
cint2_inp int2_inp 0 2p
iint2_inn 0 int2_inn 0
rint2_inn int2_inn 0 1meg
cint2_inn int2_inn 0 2p

* TEST CURRENT
* Each leg is a current source with 1 MOhm and 2 pF on the comparator's input net. The test
* current changes in the middle of p2, and the comparator decides when p1 falls. Part of it
* flows into si_integrator2, so the current is read at the comparator's pins.
.param ts = {t1 - period/4}
@SWEEP@
rsweepp sweepp_source 0 1meg
csweepp sweepp_source 0 2p
rsweepn sweepn_source 0 1meg
csweepn sweepn_source 0 2p
vsweepp sweepp_source v2p 0
vsweepn sweepn_source v2n 0

* COMPARATOR
vcmp_p v2p v2p_load 0
vcmp_n v2n v2n_load 0
xcomparator vdd 0 v2p_load v2n_load p1 p1b p1d p1db p2d p2db rst y yb ib_comp comparator

* DECISION LOAD
* The first DAC's switches load the decision. Its outputs return to the supply.
xdac1 vdd 0 y yb p2d p2db vdd vdd ib_dac1 current_dac

* WIRE LOADS
cw_fb2p fb2p 0 50f
cw_fb2n fb2n 0 50f
cw_v2p v2p 0 50f
cw_v2n v2n 0 50f
cw_y y 0 50f
cw_yb yb 0 50f

.options method=gear klu

.control
save i(vcmp_p) i(vcmp_n) v(y) v(yb)
tran 2n $&t_end uic
rusage time

* SAMPLES
* Clock k: the current into the comparator 3 ns before p1 falls, the decision 3 ns before p2
* falls. Every measure has its own name.
let k = 0
repeat $&clocks
  let k = k + 1
  let t_p1 = t1 + (k - 1)*period + period/2 - 3n
  let t_p2 = t1 + k*period - 3n
  meas tran cmp_p_$&k find i(vcmp_p) at=$&t_p1
  meas tran cmp_n_$&k find i(vcmp_n) at=$&t_p1
  meas tran y_$&k find v(y) at=$&t_p2
  meas tran yb_$&k find v(yb) at=$&t_p2
  let value = cmp_p_$&k - cmp_n_$&k
  echo "sample $&k comparator_input $&value"
  let value = y_$&k
  echo "sample $&k y $&value"
  let value = yb_$&k
  echo "sample $&k yb $&value"
end
.endc

.end
