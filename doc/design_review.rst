Design review
=============

The plan was reviewed before design work by working concrete cases through it: headroom, range,
stability and start-up at the worst corner, the sequencer's power-up states, and the CPU time of
the longest run. Each finding below gives the failing case, how serious it was, what we changed
and where it is covered now. A second reading of the plan later found three more cases (items 13
to 15). "Not built yet" means that the part or the run that would show the case does not exist in
this landing, and the case stands in the pending list of the sign-off configuration.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A strong-inversion beta multiplier moves the reference, and with it J and the DAC level,
       by 0.52 to 1.74 times over the corners. A +40 % FS input then reads 17 to 37 % FS off at
       ss, -40 C, and the -6 dBFS tone approaches the DAC level.
     - serious
     - Weak-inversion beta multiplier on res_generic_nd, estimated at 0.78 to 1.23 times. J and the
       DAC level share the reference.
     - top (dc_tracking at ss and ff), reference (current ratio at every corner)
   * - 2
     - The headroom floor left out the 50 mV margins and the memory body effect, and was taken at
       the wrong corner. A long pfet_01v8 grounded-gate device cannot be biased below its drain
       node at ss, -40 C, 1.62 V.
     - serious
     - LVT memory and PMOS devices. Floor of 1.38 V at typical, 1.23 V at ss, -40 C, 1.62 V and
       1.54 V at ff, 85 C, 1.62 V.
     - integrator (Vds minus Vdsat of the probed devices at every corner). The 84 mV first
       given here held for the probed devices only; an .op of the first core showed T_G at
       87 mV and the tails at 84 mV at the crossings, the vbp cascode in triode at ff and the
       bias sinks at 12 to 38 mV. Row 30 gives the reworked core's margins
   * - 3
     - Sampling switches at the memory-gate level are off at ss, -40 C, 1.62 V in every NMOS
       flavour, and a subthreshold switch wide enough for its on-resistance kicks about 37 mV onto
       the memory gate.
     - serious
     - pfet_01v8_lvt sampling switches, sized at that corner.
     - integrator at ss
   * - 4
     - A single level shifter and CMFB pair senses only one X node, so the common-mode loop is
       open on the other phase and the source's 1 MOhm shunt walks the amplifier outputs.
     - serious
     - A level shifter for each memory pair. See item 13 for the CMFB pair itself.
     - integrator (unequal common-mode current on p1 and p2); loops (cmfb_phase_margin)
   * - 5
     - With pd low while vdd ramps, nothing initialises the sequencer, and one power-up state
       raises ready with the bias off.
     - serious
     - pd must be high while vdd ramps, as the baseband's power-on reset holds it. The datasheet
       states it and top ramps the supply under pd.
     - top; logic_reset is not built yet
   * - 6
     - A comparator latching at the end of p1d sees its inputs already tied to the pseudo load,
       so its gain falls about 2000 times and its latch offset becomes 0.5 to 0.8 FS at v2.
     - moderate
     - Ordered edge table. The comparator latches on the fall of p1 and its inputs are reset
       only after p2d rises.
     - top
   * - 7
     - The source's 2 pF sits on the virtual ground at the grounded-gate amplifier's second pole.
       With a 10 uA amplifier branch, 0.1 % settling takes 212 to 270 ns against 190 ns.
     - moderate
     - Amplifier branch near 25 uA a leg, so gm_G/C_drain is at least 3 gm/C_mem.
     - integrator with the 2 pF source; loops (gga_phase_margin)
   * - 8
     - The noise budget left no room for quantization and underrated the excess noise of T_P,
       the held pair and 85 C, so the SNDR came to about 59 to 60 dB and the 62 dB stretch is out
       of reach as planned.
     - moderate
     - Every source budgeted at 85 C (excess factor about 4.5), -65 dBFS thermal, C_mem about
       4 pF.
     - model_sndr at ff; not built yet
   * - 9
     - Read literally, the phase table gives an unstable loop, because pair B holds -v.
     - moderate
     - B holds -v, each output copy is leg-swapped against B, and the DACs steer +y into the p2
       port.
     - top (sign of dc_tracking at every corner); integrator (transfer sign)
   * - 10
     - The A pairs hold v + x and reach 3.3 FS, not 3 FS.
     - minor
     - Integrators sized for 3.3 FS, modulation index 0.54.
     - integrator (states up to 3.3 FS)
   * - 11
     - The logic draws about 0.5 uA in power-down with the clock running, above its 0.4 uA share.
     - minor
     - 0.5 uA given to logic with 0.2 uA spare. Off-state NMOS in the phase drivers kept narrow.
     - top (powerdown_current at ff)
   * - 12
     - The CPU time of top (about 830 transistors over 470 clocks) was estimated at 6 to 45 CPU
       minutes, so the 15-minute cap could be neither shown to hold nor to fail.
     - open
     - Measured on the whole circuit and reported in the README. It was about 33 CPU minutes at
       each corner, and after item 18 it is 15.6 to 17.2.
     - top, CPU time at each corner; still over the cap and pending
   * - 13
     - Two CMFB pairs sink from the same drain nodes, so the held pair's CMFB keeps its current
       and the common mode becomes a lossless integrator. A 0.1 uA common-mode difference between
       p1 and p2 cuts one pair off after about 50 clocks.
     - serious
     - One CMFB pair for each integrator, with its gates switched to the sampling pair's level
       shifter. Both level shifters stay.
     - A 300-clock run of si_integrator1 at tt outside CI, with +1.54 uA a leg of common-mode
       current on p1 and -3.25 uA on p2. D, L and X held to 0.2 mV from the first clock to the
       last.
   * - 14
     - The SNDR row takes only a gain error from the integrators, so signal-dependent charge
       injection and settling do not reach it. Distortion of -55 dBFS would leave the 56 dB row
       passing while the circuit reaches about 49 dB.
     - serious
     - The model must take int1's error against state and input over +-3.3 FS, for both sampling
       phases at each corner, in place of a single gain error.
     - model_sndr; not built yet
   * - 15
     - A held pair's differential current depends on its tail current, so a supply step that
       moves the reference by 1 % shifts a held 2.7 FS state by about 1.4 % FS. A bench at zero
       state sees only mismatch and passes.
     - serious
     - supply_step holds int1 at zero and at +-2.7 FS, steps the supply both ways in each hold
       phase with the transistor bias_ref in place, and reports the worst shift.
     - supply_step at ss and ff, 8 samples. The held states do move the most, and the row is
       still missed and pending.
   * - 16
     - The top bench at trtol = 3 read 3.07 %FS at tt against 0.07 %FS at trtol = 1. Five clocks
       in 416 recorded a bit that was not the decision the DACs steered, because the retiming
       flop stored the wrong state under a long time step.
     - serious
     - Breakpoints every 0.25 ns for 2 ns after each rising clock edge in the top bench. The
       tracking script counts the clocks whose recorded bit differs from the steered decision
       and those with y equal to yb, and two rows of the configuration hold both at zero. The
       comparator's set-reset hold keeps y and yb complementary.
     - top (bit_steering and decision_complementary at every corner; dc_tracking_typical); top
       at tt under trtol = 1, recorded in the note on flip-flops under long time steps
   * - 17
     - The sequencer miscounted at ff under the default tolerance and ready never rose, and with
       chgtol = 1e-16 it came 22.2 us after pd.
     - serious
     - The same step guides. The clock net has no skew and the count is right at trtol = 1, so
       it was no hold race, and clk_gated keeps the clock gate's own drive.
     - top (wakeup at ff); runs of the sequencer with clock_phases at every corner, in the same
       note
   * - 18
     - top took 26 to 34 CPU minutes a corner and CI 133, over the 15 and 150 of the plan.
     - serious
     - KLU and reltol = 2e-3, each about a quarter less time, against 13 % more for the step
       guides.
     - README, CPU time of each bench from the CI run's logs
   * - 19
     - Zero-volt loop probes inside both integrators carried lvs_ignore=short, and xschem's LVS
       netlist dropped them, so the GGA outputs stayed apart from the sampling switches and the
       CMFB gate from its sense node.
     - serious
     - No probe or ideal element in either cell. The loops bench runs copies of both cells with
       the probes, written from the netlists by si_dsm.loop_copy, and a test fails while the
       copies are stale.
     - loops at every corner; LVS of the drawn si_integrator1
   * - 20
     - The integrator, loops and supply-step benches held the outputs with ideal sources at
       vdd - 0.32 V, where the real comparator input sits at 1.36 to 1.79 V, and steered the
       DAC away from the real edge.
     - serious
     - Each block drives its real next stage, and the bench's DAC moves 2.1 to 2.8 ns after p1
       falls. The output sources of si_integrator2 take their own low-overdrive bias.
     - integrator, loops and supply_step at every corner; the margin of si_integrator2's output
       sources is still under 50 mV and pending
   * - 21
     - The CMFB gate floated in the non-overlap gap and stepped the CMFB current by about
       1.4 uA between phases, and its 1/1 pair gave about 0.4 %FS of offset per sigma.
     - serious
     - The gate switches run on the overlapping p1d and p2d, so the gate never floats, and the
       pair is 3/4.
     - make integrator-offset (8 samples at tt, outside CI), whose spread stands in the pending
       list
   * - 22
     - The drawn first integrator read 0.876 % of transfer error at tt against 0.386 % on the
       schematic. The switch row set each amplifier output beside the next switch's memory gate,
       and tracks and spines in name order set the four gates side by side.
     - serious
     - Memory gates shielded by vss on tracks and spines and given the lowest tracks, alternate
       sampling switches reflected so that neighbours face with the same net, dummies between
       the reset and CMFB switches, MFC in its own row. The extracted block reads 0.548, 0.773
       and 0.546 % at tt, ss and ff.
     - integrator on the extracted block in both configurations; the failure note "Layout:
       memory gates coupled to the amplifier outputs"
   * - 23
     - With si_integrator1 extracted, the top bench could no longer read its state from the held
       pair's device currents, because extraction numbers the devices afresh. A reading through
       the triode input switches of si_integrator2 scattered by about 0.5 FS under the bench's
       reltol of 2e-3.
     - serious
     - Replicas of the held pair outside the macro, driven from its gate, source and drain
       nodes through unity buffers, carry the pair's current. The first DAC's triode switch
       currents are no longer read. The tracking script takes the steered side from y and yb,
       the switch gates, and checks the DAC's current on its saturated cascode at every steer
       time. At tt the two windows read 0.2354 and 0.1525 %FS against 0.2405 and 0.1608 %FS at
       trtol = 1.
     - top (dc_tracking_typical, dc_tracking, bit_steering)
   * - 24
     - The bias_en flop, clocked by clk and holding 1, fell for half a clock at a falling clock
       edge in the top run at tt, so the clock gate dropped the next edge and the loop lost a
       clock. The time step through falling edges was 0.2 to 0.4 ns, since the step guides
       followed only the rising edges.
     - serious
     - Step guides after both clock edges, breakpoints 0.5 ns apart. No clock is lost at tt, ss
       or ff. The top bench takes about 20 CPU minutes a corner.
     - top (bit_steering at every corner); top's CPU time is row 25
   * - 25
     - CI took 84 minutes of wall time and 299 CPU minutes on a fresh clone on 8 cores, and 64
       and 222 in the run on 07c3a50, against the 30 minutes and 150 CPU minutes that it may
       take. Three runs bought time that no row needs: model_dc characterised the blocks again,
       .noise deck included, after model_sndr had done so at the same corner; top converted
       over 200-clock windows, which no row names; and supply_step held a 0.5 ns step over all
       33 clocks of both its runs.
     - serious
     - The model benches share one block characterisation a corner, and model_dc runs the
       model without noise, as its transistor run is (0.0606 to 0.0648 %FS at tt in signoff
       sim model_dc before and after). top's windows hold 64 clocks (0.2337 and 0.1482 %FS
       at tt against 0.2354 and 0.1525, in 603 against 1172 CPU seconds, signoff sim top with
       si_integrator1 extracted before and after). supply_step keeps its step, because breakpoints in the
       stepped phases saved nothing 0.5 ns apart and moved a clock by 0.024 %FS 1 ns apart.
       One bench runs on each core.
     - the CI run on 3a34605, 22.8 minutes and 132.5 CPU minutes on 8 cores with top at 8.2
       at most a corner (README, CPU time); the model note, the note on top's time-step
       settings and the note on the supply-step bench's maximum step. On the reworked core the
       CI run on 782b560 took 30.1 minutes and 180.9 CPU minutes, over both limits again
       (pending list, ci_budget)
   * - 26
     - The top run at ff, 1.62 V, 85 C recorded one bit in 400 that was not the decision the
       DAC steered. The bitstream flop's slave latch flipped in a single 0.52 ns step while y
       moved 3.9 ns after the falling edge, beyond the step guides, and a node inside the flop
       came out at -3.1 V. The integration was at fault, not the flop.
     - serious
     - Breakpoints 0.5 ns apart from 2.2 to 7.7 ns after each falling edge through the tracking
       segments, since y moves 3.5 to 6.2 ns after the edge from ff, 1.62 V, 85 C to ss. No
       disagreeing clock at ff, 1.62 V, 85 C or at ss, 1.98 V, -40 C, nor at tt, ss or ff in
       the CI run on 3a34605.
     - top (bit_steering) at every corner, and at those two crossings in `make crossings`
       (crossings/results.txt); the note on the bitstream flop's late input

   * - 27
     - The sampled noise of the first integrator was 36, 30 and 44 nA at tt, ss and ff, against
       21 nA in the noise budget, because the sum of the noise gm on the drain node was 5.4
       times the memory's gm and gamma about 1.65, an excess factor near 9 and not 4.5. The
       SNDR missed at ff (54.89 dB).
     - serious
     - The core reworked for noise: GGA sinks and CMFB sinks at gm/Id near 4.5, the memory at
       Vov 0.2 V. The extracted block reads 19.7 to 27.8 nA, and the model 58.69 dB or more
       in the CI run on 782b560, where the memory-capacitor fault is caught.
     - model_sndr (sndr at every corner); the model SNDR note with the noise split after each
       step
   * - 28
     - The GGA sinks and CMFB sinks ran at the tails' gm/Id of about 12 from the same mirror and
       carried 43 % of the noise power, while their branches had 500 to 1190 mV spare.
     - serious
     - The GGA sinks are W/L 1/6 on their own reference diode (gm/Id 4.4), the CMFB sinks W/L
       2/4 (gm/Id about 5). The CMFB keeps about 4 uA on p2, where the DAC takes 3.25 uA a leg.
     - model_sndr; loops (common-mode margin in both phases); the CMFB phase-current note
   * - 29
     - The memory bias follows the reference while the states follow the DAC level, so the low
       side of a pair carries least current at ss at the largest state. The 8 pF attempt failed
       there, and the strong-inversion memory on 4.1 pF read 3.08 % at ss.
     - serious
     - T_P as a regular PMOS at L 3 and T_G at L 2, which hold the drain node against the
       larger gate swing. The extracted block reads 0.39 to 0.74 % at tt, ss and ff in the CI
       run on 782b560, and 0.32 to 0.64 % at the eight crossings.
     - integrator (integrator_error at every corner), the integrator bench's states of
       +-3.3 FS; the T_P conductance note
   * - 30
     - X was the difference of two device flavours (T_L LVT, T_N regular), 0.35 V at ff, 1.62 V,
       85 C against 0.18 V at ss, so T_G had 87 to 122 mV at that crossing while the tails had
       190 mV, and the vbp cascode was in triode at ff.
     - serious
     - T_L of the T_N flavour in weak inversion. X reads 0.21 V at ss and 0.33 V at ff,
       1.62 V, 85 C, in an .op, and T_G keeps 76 mV there over the bench's test clocks. T_P
       regular PMOS frees the vbp cascode. The least margin on the drawn block over tt, ss, ff
       and the eight crossings is 57.6 mV, on the replica sink at ss, 85 C.
     - integrator (margins of every main device of the drawn block, from replicas outside it);
       `make crossings` (crossings/results.txt); the crossing headroom note
   * - 31
     - The sampling switches of pair A had 6.6 to 20.8 kOhm at ss, 1.62 V, -40 C, with R_on
       times C_mem up to 83 ns against a fifth of the settling budget.
     - moderate
     - The strong-inversion memory raises the memory gates by about 0.1 V. At ss the switches
       keep 166 to 239 mV of overdrive and 3.6 to 5.7 kOhm at +-3.3 FS, 15 to 23 ns with
       4.1 pF.
     - an .op of the noise deck at ss with pair A sampling, schematic, outside CI
   * - 32
     - The filtered bias line ibf coupled about 70 fF to nets that move with a supply step in
       the drawn block (ib 15.7 fF), and gga_out_p coupled 4.9 fF to it against 1.3 fF for
       gga_out_n.
     - moderate
     - ibf is routed as a shielded net like the memory gates. It now couples 30.6 fF in all to
       other nets, 22.6 fF of it to the drains of the tails and bias sinks through their own
       overlap, 2.3 fF to ib, and 0.06 fF to each amplifier output.
     - the extracted netlist of `signoff run signoff/si_integrator1.toml`; the layout notes

Checked and holding
-------------------

The wake-up worst case of 45 clocks (18.4 us against 20 us), the metastability of the pd
synchroniser (408 ns to resolve), the supply current estimate of about 560 uA at typical, the
level shifter's headroom (0.58 V spare at ss, -40 C) and the ideal loop's swing and 89 dB SQNR on
a coherent tone were worked through and hold as planned.
