si_dsm model blocks: sampled noise of the first integrator with the phases held

.include @HEADER@
.include @NETLIST@

* SUPPLY, PHASES, BIAS
* The clock is held high for pair A sampling (p1) and then low for pair B sampling (p2).
vdd vdd 0 {vdd}
vclk clk_source 0 {vdd}
rclk clk_source clk 200
vpd pd_source 0 0
rpd pd_source pd 200
vbias_en bias_en_source 0 {vdd}
rbias_en bias_en_source bias_en 200
vrst rst_source 0 0
rrst rst_source rst 200
xphases vdd 0 clk pd p1 p1b p2 p2b p1d p1db p2d p2db clock_phases
xbias vdd 0 bias_en ib_int1 ib_int2 ib_dac1 ib_dac2 ib_comp bias_ref

* INPUT SOURCE
* Each leg is a current source with 1 MOhm and 2 pF, driven differentially for the transfer.
iinp 0 inp 0 ac 0.5
rinp inp 0 1meg
cinp inp 0 2p
iinn 0 inn 0 ac 0.5 180
rinn inn 0 1meg
cinn inn 0 2p

* DACS
vd1 d1_source 0 {vdd}
rd1 d1_source d1 200
vd1b d1b_source 0 0
rd1b d1b_source d1b 200
xdac1 vdd 0 d1 d1b p2d p2db fb1p fb1n ib_dac1 current_dac
vd2 d2_source 0 0
rd2 d2_source d2 200
vd2b d2b_source 0 {vdd}
rd2b d2b_source d2b 200
xdac2 vdd 0 d2 d2b p2d p2db fb2p fb2n ib_dac2 current_dac

* DUT AND ITS LOAD
xint1 vdd 0 inp inn fb1p fb1n v1p v1n p1 p1b p2 p2b p1d p1db p2d p2db rst ib_int1 si_integrator1
xint2 vdd 0 v1p v1n fb2p fb2n v2p v2n p1 p1b p2 p2b p1d p1db p2d p2db rst ib_int2 si_integrator2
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

* HELD GATES
* A held pair's gates have no DC path in .op. Each memory gate gets 1 GOhm to its own amplifier
* output, noiseless, because the held pair's noise was sampled in the other phase. Above about
* 40 Hz the held gates are free, so the transfer is read at 10 kHz.
rhold_ap xint1.gap xint1.gga_out_p 1g noisy=0
rhold_an xint1.gan xint1.gga_out_n 1g noisy=0
rhold_bp xint1.gbp xint1.gga_out_p 1g noisy=0
rhold_bn xint1.gbn xint1.gga_out_n 1g noisy=0
rhold2_ap xint2.gap xint2.gga_out_p 1g noisy=0
rhold2_an xint2.gan xint2.gga_out_n 1g noisy=0
rhold2_bp xint2.gbp xint2.gga_out_p 1g noisy=0
rhold2_bn xint2.gbn xint2.gga_out_n 1g noisy=0

* FEEDBACK PROBE
* Pair B samples the feedback, so its transfer is taken from the DAC pins. The probe carries
* no DC current and makes no noise.
ifbp 0 fb1p 0 ac 0
ifbn 0 fb1n 0 ac 0

* RESISTOR NOISE CHECK
* The kit's poly resistor on its own, to show that it makes thermal noise in .noise.
icheck 0 rcheck 0 ac 1
xrcheck rcheck 0 0 sky130_fd_pr__res_high_po_0p35 L=185

.control
* The noise of the differential memory-gate voltage is integrated from 1 Hz to 10 GHz, and the
* transfer from the differential input current to that voltage refers it to the input.

* PAIR A SAMPLING
op
let value = v(p1)
echo "result p1_a $&value"
let value = v(p2)
echo "result p2_a $&value"
ac lin 1 10k 10k
let value = mag(v(xint1.gap) - v(xint1.gan))
echo "result transfer_a $&value"
noise v(xint1.gap, xint1.gan) iinp dec 10 1 10g
let value = noise2.onoise_total
echo "result gate_noise_a $&value"

alter vclk = 0
alter iinp acmag = 0
alter iinn acmag = 0
alter ifbp acmag = 0.5
alter ifbn acmag = 0.5
alter ifbn acphase = 180

* PAIR B SAMPLING
op
let value = v(p1)
echo "result p1_b $&value"
let value = v(p2)
echo "result p2_b $&value"
ac lin 1 10k 10k
let value = mag(v(xint1.gbp) - v(xint1.gbn))
echo "result transfer_b $&value"
noise v(xint1.gbp, xint1.gbn) ifbp dec 10 1 10g
let value = noise4.onoise_total
echo "result gate_noise_b $&value"

* RESISTOR NOISE
noise v(rcheck) icheck lin 1 1k 1k
let value = noise5.onoise_spectrum
echo "result resistor_density $&value"
ac lin 1 1k 1k
let value = mag(v(rcheck))
echo "result resistor_resistance $&value"
.endc

.end
