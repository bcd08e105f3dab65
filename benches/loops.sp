Grounded-gate amplifier and common-mode loops of both integrators, both sampling phases

.param phase_p1 = 1
.csparam vdd = {vdd}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
xbias vdd 0 bias_en ib_int1 ib_int2 ib_dac1 ib_dac2 ib_comp bias_ref
* The DAC and comparator bias lines end in diodes of their consumers' size.
xdac1_diode ib_dac1 ib_dac1 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 mult=1 m=1
xdac2_diode ib_dac2 ib_dac2 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 mult=1 m=1
xcomp_diode ib_comp ib_comp 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 mult=1 m=1

* STATIC PHASES
* phase_p1 = 1 holds the middle of p1 (pairs A sample, p1d steers the input in), 0 the middle
* of p2 (pairs B sample, the input goes to the pseudo load).
vp1 p1 0 {vdd*phase_p1}
vp1b p1b 0 {vdd*(1 - phase_p1)}
vp1d p1d 0 {vdd*phase_p1}
vp1db p1db 0 {vdd*(1 - phase_p1)}
vp2 p2 0 {vdd*(1 - phase_p1)}
vp2b p2b 0 {vdd*phase_p1}
vp2d p2d 0 {vdd*(1 - phase_p1)}
vp2db p2db 0 {vdd*phase_p1}
vrst rst 0 0

* FIRST INTEGRATOR
* Input legs as the source drives them, 1 MOhm and 2 pF, and the DAC's output stage idle.
r1p in1p 0 1meg
c1p in1p 0 2p
r1n in1n 0 1meg
c1n in1n 0 2p
vd1 d1 0 {vdd}
vd1b d1b 0 0
xdac1 vdd 0 d1 d1b p2d p2db fb1p fb1n ib_dac1 current_dac
xint1 vdd 0 in1p in1n fb1p fb1n out1p out1n p1 p1b p2 p2b p1d p1db p2d p2db rst ib_int1 si_integrator1
* The next stage's input holds the output copy at the drain-node level.
vout1p out1p 0 {vdd - 0.32}
vout1n out1n 0 {vdd - 0.32}

* SECOND INTEGRATOR
* Its input is the first integrator's output copy, a current source of high impedance.
c2p in2p 0 50f
r2p in2p 0 100meg
c2n in2n 0 50f
r2n in2n 0 100meg
vd2 d2 0 {vdd}
vd2b d2b 0 0
xdac2 vdd 0 d2 d2b p2d p2db fb2p fb2n ib_dac2 current_dac
xint2 vdd 0 in2p in2n fb2p fb2n out2p out2n p1 p1b p2 p2b p1d p1db p2d p2db rst ib_int2 si_integrator2
vout2p out2p 0 {vdd - 0.32}
vout2n out2n 0 {vdd - 0.32}

* LOOP INJECTION
* Each loop is opened by the zero-volt probe inside the cell, between the driving node and
* the driven one, and closed again by Tian's method: one run with a voltage in the probe and
* one with a current into its driving node. The grounded-gate loops are excited differentially.
* Each probe has its positive terminal on the driven side, so the forward current into the
* driven side is minus the probe current.
i1gp 0 xint1.gga_out_p dc 0 ac 0
i1gn 0 xint1.gga_out_n dc 0 ac 0
i1cm 0 xint1.cmfb_sense dc 0 ac 0
i2gp 0 xint2.gga_out_p dc 0 ac 0
i2gn 0 xint2.gga_out_n dc 0 ac 0
i2cm 0 xint2.cmfb_sense dc 0 ac 0

.control
set num_threads=1
let gga_worst = 1000
let cmfb_worst = 1000
set bias_low = 0

foreach phase 1 0
  alterparam phase_p1 = $phase
  reset

  * BIAS CHECK
  * A beta multiplier has a second operating point with no current, so the run is void unless
  * the integrators' bias lines carry most of their current.
  op
  let bias_ratio = @m.xint1.xmib.msky130_fd_pr__nfet_01v8[id]/6.5u
  echo "phase_p1 $phase bias_ratio $&bias_ratio"
  if bias_ratio < 0.5
    set bias_low = 1
  end

  * GROUNDED-GATE LOOP, INTEGRATOR 1
  alter v.xint1.vprobe_gga_p acmag = 1
  alter v.xint1.vprobe_gga_n acmag = -1
  ac dec 40 1k 10g
  let tv = -v(xint1.gga_out_p)/v(xint1.gga_switch_p)
  set voltage_plot = $curplot
  alter v.xint1.vprobe_gga_p acmag = 0
  alter v.xint1.vprobe_gga_n acmag = 0
  alter i1gp acmag = 1
  alter i1gn acmag = -1
  ac dec 40 1k 10g
  let forward = -i(v.xint1.vprobe_gga_p)
  let ti = (1 - forward)/forward
  let tv = {$voltage_plot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac crossing when loop_db = 0 fall = 1
  meas ac phase_at find loop_phase at = $&crossing
  let margin = 180 + phase_at
  echo "gga integrator 1 phase_p1 $phase crossing_hz $&crossing margin_deg $&margin"
  set result_plot = $curplot
  set margin_text = "$&margin"
  setplot const
  let candidate = $margin_text
  if candidate < gga_worst
    let gga_worst = candidate
  end
  setplot $result_plot
  alter i1gp acmag = 0
  alter i1gn acmag = 0

  * COMMON-MODE LOOP, INTEGRATOR 1
  alter v.xint1.vprobe_cmfb acmag = 1
  ac dec 40 1k 10g
  let tv = -v(xint1.cmfb_sense)/v(xint1.cmfb_gate)
  set voltage_plot = $curplot
  alter v.xint1.vprobe_cmfb acmag = 0
  alter i1cm acmag = 1
  ac dec 40 1k 10g
  let forward = -i(v.xint1.vprobe_cmfb)
  let ti = (1 - forward)/forward
  let tv = {$voltage_plot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac crossing when loop_db = 0 fall = 1
  meas ac phase_at find loop_phase at = $&crossing
  let margin = 180 + phase_at
  echo "cmfb integrator 1 phase_p1 $phase crossing_hz $&crossing margin_deg $&margin"
  set result_plot = $curplot
  set margin_text = "$&margin"
  setplot const
  let candidate = $margin_text
  if candidate < cmfb_worst
    let cmfb_worst = candidate
  end
  setplot $result_plot
  alter i1cm acmag = 0

  * GROUNDED-GATE LOOP, INTEGRATOR 2
  alter v.xint2.vprobe_gga_p acmag = 1
  alter v.xint2.vprobe_gga_n acmag = -1
  ac dec 40 1k 10g
  let tv = -v(xint2.gga_out_p)/v(xint2.gga_switch_p)
  set voltage_plot = $curplot
  alter v.xint2.vprobe_gga_p acmag = 0
  alter v.xint2.vprobe_gga_n acmag = 0
  alter i2gp acmag = 1
  alter i2gn acmag = -1
  ac dec 40 1k 10g
  let forward = -i(v.xint2.vprobe_gga_p)
  let ti = (1 - forward)/forward
  let tv = {$voltage_plot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac crossing when loop_db = 0 fall = 1
  meas ac phase_at find loop_phase at = $&crossing
  let margin = 180 + phase_at
  echo "gga integrator 2 phase_p1 $phase crossing_hz $&crossing margin_deg $&margin"
  set result_plot = $curplot
  set margin_text = "$&margin"
  setplot const
  let candidate = $margin_text
  if candidate < gga_worst
    let gga_worst = candidate
  end
  setplot $result_plot
  alter i2gp acmag = 0
  alter i2gn acmag = 0

  * COMMON-MODE LOOP, INTEGRATOR 2
  alter v.xint2.vprobe_cmfb acmag = 1
  ac dec 40 1k 10g
  let tv = -v(xint2.cmfb_sense)/v(xint2.cmfb_gate)
  set voltage_plot = $curplot
  alter v.xint2.vprobe_cmfb acmag = 0
  alter i2cm acmag = 1
  ac dec 40 1k 10g
  let forward = -i(v.xint2.vprobe_cmfb)
  let ti = (1 - forward)/forward
  let tv = {$voltage_plot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac crossing when loop_db = 0 fall = 1
  meas ac phase_at find loop_phase at = $&crossing
  let margin = 180 + phase_at
  echo "cmfb integrator 2 phase_p1 $phase crossing_hz $&crossing margin_deg $&margin"
  set result_plot = $curplot
  set margin_text = "$&margin"
  setplot const
  let candidate = $margin_text
  if candidate < cmfb_worst
    let cmfb_worst = candidate
  end
  setplot $result_plot
  alter i2cm acmag = 0
end

* A run whose bias did not start prints no figure, so it fails.
setplot const
let bias_failed = $bias_low
if bias_failed = 0
  echo "gga_phase_margin_deg = $&gga_worst"
  echo "cmfb_phase_margin_deg = $&cmfb_worst"
end
.endc

.end
