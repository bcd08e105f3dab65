bias_ref start-up, output current against typical and current_dac level

.param period = 408.163n
.param t_ramp = 2u
.param t_enable = 4u
.param t_flip = 10u
.param t_end = 14u
.csparam period = {period}
.csparam t_ramp = {t_ramp}
.csparam t_enable = {t_enable}
.csparam t_flip = {t_flip}
.csparam t_end = {t_end}

* Gear integration, because trapezoidal steps ring by about 1% on the current
* through a zero-volt ammeter and would upset the 2% settling test.
.options method=gear

* ENABLE CASE
* The supply is up first and bias_en rises later through 200 Ohm.
vsupply_enable supply_enable 0 pwl(0 0 1u {vdd})
ven_source en_source 0 pwl(0 0 {t_enable} 0 {t_enable + 1n} {vdd})
ren en_source bias_en_enable 200
xref_enable supply_enable 0 bias_en_enable int1_enable int2_enable dac1_enable dac2_enable comp_enable bias_ref

* RAMP CASE
* bias_en is tied high, so the supply ramp alone starts the reference.
vsupply_ramp supply_ramp 0 pwl(0 0 {t_ramp} {vdd})
rtie supply_ramp bias_en_ramp 200
xref_ramp supply_ramp 0 bias_en_ramp int1_ramp int2_ramp dac1_ramp dac2_ramp comp_ramp bias_ref

* CONSUMER INPUT DIODES
* Input diodes as drawn in si_integrator1 and in the comparator.
vmeter_enable int1_enable int1_load_enable 0
xload_int1_enable int1_load_enable int1_load_enable 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6 nf=2
xload_int2_enable int2_enable int2_enable 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6 nf=2
xload_comp_enable comp_enable comp_enable 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
vmeter_ramp int1_ramp int1_load_ramp 0
xload_int1_ramp int1_load_ramp int1_load_ramp 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6 nf=2
xload_int2_ramp int2_ramp int2_ramp 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6 nf=2
xload_comp_ramp comp_ramp comp_ramp 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1

* RESISTOR REPLICA
* A copy of the core resistor at the core's voltage gives R at the corner and temperature.
vreplica replica 0 0.1375
xreplica replica 0 0 sky130_fd_pr__res_generic_nd W=1 L=177

* CURRENT DACS
* The DACs have their own supply so that the reference current can be read apart.
* Their outputs go to zero-volt ammeters held at vdd - 0.25 V, the drain-node
* voltage that the integrator's grounded-gate loop holds.
vsupply_dac supply_dac 0 pwl(0 0 1u {vdd})
vp2d p2d 0 pulse(0 {vdd} {period/2} 1n 1n {period/2 - 1n} {period})
vp2db p2db 0 pulse({vdd} 0 {period/2} 1n 1n {period/2 - 1n} {period})
vd d 0 pwl(0 {vdd} {t_flip} {vdd} {t_flip + 1n} 0)
vdb db 0 pwl(0 0 {t_flip} 0 {t_flip + 1n} {vdd})
vdrain drain 0 {vdd - 0.25}
vmeter_p drain outp 0
vmeter_n drain outn 0
xdac1_enable supply_dac 0 d db p2d p2db outp outn dac1_enable current_dac
xdac2_enable supply_dac 0 d db p2d p2db drain drain dac2_enable current_dac
xdac1_ramp supply_dac 0 d db p2d p2db drain drain dac1_ramp current_dac
xdac2_ramp supply_dac 0 d db p2d p2db drain drain dac2_ramp current_dac

.control
set num_threads=1
save i(vmeter_enable) i(vmeter_ramp) i(vmeter_p) i(vmeter_n) i(vsupply_enable) i(vreplica)
tran 1n $&t_end
rusage time

* EXPECTED CURRENT
* I = n Ut ln K / R with K = 8. n is 2.52, not the weak-inversion slope of about 1.3, because
* the core pair runs near moderate inversion. It is the value that gives the design's 6.5 uA on
* the typical resistor at 27 C, and it is held fixed, so only Ut and R follow the corner.
let slope = 2.52
let thermal_voltage = 8.617333e-5*(@r.xreplica.r0[temp] + 273.15)
meas tran replica_current avg i(vreplica) from=$&t_enable to=$&t_end
let resistance = 0.1375/abs(replica_current)
let expected = slope*thermal_voltage*ln(8)/resistance
let band = 0.1

* FINAL CURRENTS
let final_from = t_end - 2u
meas tran final_enable avg i(vmeter_enable) from=$&final_from to=$&t_end
meas tran final_ramp avg i(vmeter_ramp) from=$&final_from to=$&t_end
meas tran supply avg i(vsupply_enable) from=$&final_from to=$&t_end
let current_ratio = final_enable/6.5e-6
let expected_ratio = final_enable/expected
let expected_ua = expected*1e6
let bias_supply_ua = -supply*1e6

* START-UP
* The last time that the current lies more than 2% off its final value, or outside the band
* around the expected current, taken from bias_en rising or from the end of the supply ramp.
* A reference that never starts is late until the end of the run.
let outside_enable = abs(i(vmeter_enable)/expected - 1) gt band
let error_enable = abs(i(vmeter_enable)/final_enable - 1)
let late_enable = (time gt t_enable)*(((error_enable gt 0.02) + outside_enable) gt 0)*time
let startup_enable_us = (vecmax(late_enable) - t_enable)*1e6
let outside_ramp = abs(i(vmeter_ramp)/expected - 1) gt band
let error_ramp = abs(i(vmeter_ramp)/final_ramp - 1)
let late_ramp = (time gt t_ramp)*(((error_ramp gt 0.02) + outside_ramp) gt 0)*time
let startup_ramp_us = (vecmax(late_ramp) - t_ramp)*1e6
if startup_enable_us < 0
  let startup_enable_us = 0
end
if startup_ramp_us < 0
  let startup_ramp_us = 0
end
let startup_us = startup_enable_us
if startup_ramp_us > startup_us
  let startup_us = startup_ramp_us
end

* DAC LEVEL
* Each level is read over the last 30 ns of a p2d phase, d = 1 before t_flip and d = 0 after it.
let high_to = floor(t_flip/period)*period - 5n
let high_from = high_to - 30n
meas tran sink_n avg i(vmeter_n) from=$&high_from to=$&high_to
meas tran idle_p avg i(vmeter_p) from=$&high_from to=$&high_to
let low_to = floor(t_end/period)*period - 5n
let low_from = low_to - 30n
meas tran sink_p avg i(vmeter_p) from=$&low_from to=$&low_to
let dac_level_ua = (sink_n + sink_p)*1e6/2
let dac_differential_ua = (sink_n - idle_p)*1e6

echo "startup_us = $&startup_us"
echo "startup_enable_us = $&startup_enable_us"
echo "startup_ramp_us = $&startup_ramp_us"
echo "current_ratio = $&current_ratio"
echo "expected_ua = $&expected_ua"
echo "expected_ratio = $&expected_ratio"
echo "bias_supply_ua = $&bias_supply_ua"
echo "dac_level_ua = $&dac_level_ua"
echo "dac_differential_ua = $&dac_differential_ua"
.endc

.end
