Integrator: held output moves with the bias current after a supply step
=======================================================================

Symptom
   The supply_step bench read 0.49 % at tt without mismatch, 0.46 % to 1.78 % at ss and
   0.40 % to 0.74 % at ff over the 8 mismatch samples, against a limit of 0.5 %. The worst
   shifts came right after a step with the state held at +-2.7 FS. At zero state the shift
   was 0.23 % or less without mismatch.

Cause
   We compared the stepped and the quiet run device by device at the end of every p1. The
   held gate difference of pair B moves by 0.12 mV at most, so the charge on the memory
   capacitors is not the main cause. What moves is the current of every NMOS tail, and with it
   the gain of the held pair and of the output copy, which goes with the square root of the
   tail.

   - The bias current from bias_ref follows the step. With a plain diode as its load, the
     ib_int1 line jumps 5.3 mV at the edge, is still 2 mV high after 20 ns and settles 0.06 mV
     high. Behind the integrator's mirror gates the same line peaks at 1.2 mV 20 ns to 50 ns
     after the edge. T_2J then ran 1.7 % high at the peak, 0.3 % high at the end of the phase
     and 0.23 % high in steady state, so a pair read after a step carried a different tail
     from the one it was sampled with.
   - The T_P reference branch MRP had its drain on vbp, which follows vdd, so T_P ran 0.6 % to
     1.2 % high after a step. The CMFB sinks the extra current by moving X of the sampling
     pair by up to 6 mV. The pair that holds next keeps that X, and T_2J, at 0.24 V of Vds,
     turns it into up to 0.5 % more tail current.
   - With ideal current sources for both integrators and both DACs, the same deck read
     0.16 %. That is what the drain-node and output-copy conductances leave. About two thirds
     of the figure came from the bias line.

Fix
   Every mirror of the bias line now takes its gate from ibf, a filtered copy of ib, so T_P,
   the tails and the GGA sinks follow the bias current together and only slowly.

   ========  ==========================================================================
   Device    Role
   ========  ==========================================================================
   RF        res_xhigh_po_0p35, L 150, about 1.1 MOhm from ib to ibf
   MFC       nfet_01v8 W/L 20/20 x2 on ibf, about 7 pF, so the filter is near 10 us
   MFN       nfet_01v8_lvt across RF, on during rst, so the bias settles within the reset
   MRC       LVT cascode of MRP with its gate on ib, keeps the vbp step off ibf
   MGC       LVT cascode of MRG, same job for the vgg step
   MPR       T_P replica W 7 to 6.05, so T_P keeps 67 uA with MRP at 0.15 V of Vds
   ========  ==========================================================================

   The bypass is an NMOS only. A PMOS half in its n-well couples the vdd step into ibf, which
   then holds it for the whole filter time. Without MRC and MGC, the gate-drain charge of MRP
   and MRG does the same.

Results
   ============================================  ==============  ==============
   Run                                           Before          After
   ============================================  ==============  ==============
   supply_step, tt, no mismatch (plain ngspice)  0.49 %          0.31 %
   supply_step, ss, 8 mismatch samples           0.46 to 1.78 %  0.46 to 1.64 %
   supply_step, ff, 8 mismatch samples           0.40 to 0.74 %  0.33 to 0.51 %
   integrator transfer error, tt                 0.32 %          0.38 %
   integrator transfer error, ss                 0.67 %          0.71 %
   integrator transfer error, ff                 0.26 %          0.30 %
   loops, gga and cmfb phase margin, tt          not compared    64.8, 88.0 deg
   ============================================  ==============  ==============

   The row is still missed at ss and ff with mismatch. At tt the T_P step is now 0.13 uA instead of
   0.8 uA. We have not traced the remaining ss spread yet. The devices on the drain nodes,
   whose drains still follow vdd, are the next suspects.

Attempts on the way
   All runs use the plain-ngspice copy of the deck at tt without mismatch.

   =====================================================================  ======
   Change                                                                 Shift
   =====================================================================  ======
   Filter on every mirror gate, CMOS bypass, no cascodes                  0.75 %
   Same filter, with MRP and MRG left on ib                               0.77 %
   MRP cascoded from vcn and MCB fed from vgg, on the filtered line       0.61 %
   Mirror unit W/L 3/2 widened to 6/2, no filter                          0.87 %
   LVT cascodes on ib for MRP and MRG, CMOS bypass, 2 us filter           0.41 %
   Same with the NMOS-only bypass and MFC (10 us)                         0.35 %
   Same with MPR narrowed to restore T_P and X (adopted)                  0.31 %
   =====================================================================  ======

   - With every mirror filtered but no cascodes, the tails stayed 0.37 % high for the
     filter time, from the gate-drain charge of MRP and MRG.
   - With MRP and MRG on ib, T_P follows the bias transient but the tails do not, and the
     CMFB moves X by 6.5 mV to absorb the difference.
   - The MRP cascode from vcn with MCB still on vbp has a zero-current state and did not
     start. Fed from vgg it started, but T_P dropped and X fell from 0.24 V to 0.17 V.

Next step
   The drain nodes should stop following vdd, so that the memory, CMFB and DAC conductances
   see no step. That means making vgg from a reference to vss instead of the PMOS diode to
   vdd. The supply transient of the bias_ref outputs also deserves a fix in bias_ref.

Run
   Plain ngspice copy of the supply_step deck at tt with the int1 node voltages and device
   currents written out, run stepped and quiet, and compared at the end of every p1. Then
   the supply_step bench at ss with its 8 mismatch samples, and the integrator and loops
   benches.

Bench with the real loads
   The bench now loads si_integrator2 with the comparator, steers both DACs 2.2 ns to 2.8 ns
   after p1 falls, takes its twelve steps from v(vdd) itself and checks that the quiet run's
   supply stays flat. It runs with Gear integration (supply-step bench note on ammeter ringing)
   and KLU. The same cells then read as follows.

   ============================================  ================  ================
   Run                                           Old bench         New bench
   ============================================  ================  ================
   supply_step, tt, no mismatch                  0.31 %            0.306 %
   supply_step, ss, 8 mismatch samples           0.46 to 1.64 %    0.605 to 1.319 %
   supply_step, ff, 8 mismatch samples           0.33 to 0.51 %    0.278 to 0.451 %
   ============================================  ================  ================

   The row is met at ff and missed on every sample at ss. On every sample at both corners the
   worst shift is in clock 9, after the steps up and down within p2 with the state at +2.7 FS.
   The steps within p1 move the output by less than 0.2 % at tt.

   We have not yet recorded a design attempt on the new bench. A DAC pseudo load at the virtual
   ground is recorded in its own note and was not adopted.

Run
   supply_step bench at tt without mismatch, and at ss and ff with 8 mismatch samples each.

Cause at ss with mismatch
   The CI run of the present cells read 0.306 to 0.666 %FS over the 16 samples. We ran the
   supply_step bench again on the schematic, and it read 0.394 to 0.666 %FS at ss (5 of 8 over
   0.5) and 0.305 to 0.482 %FS at ff. At ss the worst clock is clock 5 or 14 on six samples,
   the step back down within p1 with the state at +-2.7 FS. At ff it is clock 7 or 8 on seven
   samples, the steps within p2.

   We compared a stepped and a quiet plain-ngspice copy of sample 4 at ss device by device. Two
   paths carry the step into the state.

   - The sampling pair's X jumps by 21 mV at the step up and by 25 mV at the step down, because
     the GGA sees vgg move ahead of the drain node and drives the memory gates in common mode.
     At ss the tails run at 0.10 V to 0.14 V of Vds, where T_2J is close to triode and has a
     large gate-drain capacitance. The X step couples through it into ibf, which moves by
     -0.27 mV and +0.31 mV and follows X back with a time constant near 100 ns. At the end of
     the phase ibf is still 0.12 mV high, and every tail runs about 0.45 % high. The held pair
     and the output copy then deliver a differential current that is off in proportion to the
     state, 0.3 %FS to 0.5 %FS at 2.7 FS.
   - The DAC takes ib_dac straight from bias_ref, whose output is still 0.15 % to 0.3 % off
     150 ns after an edge at ss. A step within p2 therefore puts up to 0.33 %FS into the state
     when pair B samples at the end of the phase. This is the cause of the worst clocks at ff
     and of the shifts at zero state.

   The X of the two pairs also differs. The DAC takes about 2.9 uA of common-mode current from
   the drain nodes during p2, so the CMFB sinks run at 3.4 uA in p1 and 2.0 uA in p2 on sample
   4 at ss, and X of pair B sits 30 mV below X of pair A (0.10 V against 0.135 V).

Attempts at ss
   All figures are from the plain-ngspice copy of sample 4 at ss (signoff seed 4, schematic),
   whose unchanged deck reproduces the signoff figure of 0.666 %FS exactly. Lines marked ideal
   hold a bias line or a node at its value from before the first step with an ideal source or
   capacitor. They locate the cause and are not design candidates.

   ====================================================================  =========  =====
   Change                                                                Worst      Clock
   ====================================================================  =========  =====
   None                                                                  0.666 %FS  5
   DAC bias lines ideal                                                  0.502 %FS  5
   DAC and si_integrator1 bias lines ideal                               0.535 %FS  5
   DAC bias ideal, vgg of si_integrator1 held against vss (ideal)        0.986 %FS  14
   DAC bias ideal, T_N (MNP, MNN) W/L 3/4 to 3/8                         0.685 %FS  5
   DAC bias ideal, T_P replica MPR W 6.05 to 5.5                         0.525 %FS  5
   DAC bias ideal, 100 pF more on ibf (ideal)                            0.214 %FS  5
   DAC bias ideal, 20 pF more on ibf (ideal)                             0.284 %FS  5
   RC filter of 300 kOhm and 3.3 pF on the MS gate of current_dac        1.157 %FS  14
   ====================================================================  =========  =====

   - With vgg held, the drain nodes stop following vdd, but T_P, the replica and the output copy
     then see the whole step across their own Vds, and the figure grows. A vgg referenced to vss
     needs the T_P replica and the second integrator's input to follow, so we did not pursue it.
   - The longer T_N raises X of pair A by 27 mV and of pair B by 13 mV, but slows the CMFB loop,
     and the figure grows. The narrower MPR gives the CMFB 5 uA more and raises both X by about
     25 mV, which still leaves the tails near triode, and the figure does not move.
   - The DAC filter takes bias_ref's start-up charge through its resistor. The DAC current is
     still 24 % low at 4.5 us, when the bench makes its first step, and 7 % low at 6 us, so that
     run does not measure the filter. A DAC filter needs a bypass while the bias starts, and
     current_dac has no reset input.
   - Capacitance on ibf works in proportion. 20 pF is six more MFC devices of W/L 20/20.

   We then drew MFC as eight devices of W/L 20/20 instead of two, with the real bias lines, and
   ran the bench itself at ss. It read 0.402 to 0.642 %FS over the 8 samples, with 2 over 0.5
   (samples 6 and 8, both in clock 14), against 0.394 to 0.666 %FS and 5 over before. The DAC
   path is untouched by it and sets the worst clock on samples 3, 4 and 7. The schematic keeps
   two MFC devices, because the change adds 2400 um2 to the drawn cell and does not meet the row
   alone.

Next step at ss
   A fix needs both paths. For the tails, more capacitance on ibf, or a cascode on T_2J, which
   takes the X step off ibf and also brings the tails out of triode at ss. For the DAC, a
   filter on its bias line with a bypass while the bias starts, which needs a start signal in
   current_dac, or a bias_ref whose outputs settle within 100 ns.

Run
   supply_step bench at ss and ff, 8 mismatch samples each, on the schematic. Plain ngspice
   copies of the ss sample 4 deck, stepped and quiet in separate runs with the int1 nodes, bias
   lines and device currents written out, compared at the end of every phase and every P/16
   around the steps.

Filter capacitor on the drawn block
   Once si_integrator1 was judged extracted, we ran the bench at ss with both sizes of MFC,
   drawn and extracted, every other cell unchanged.

   ===================================================  ================  =================
   Run                                                  Worst             Over 0.5 %FS
   ===================================================  ================  =================
   supply_step, ss, 8 samples, MFC x2, extracted        0.576 to 2.060 %  8 of 8
   supply_step, ss, 8 samples, MFC x8, extracted        0.480 to 0.713 %  6 of 8
   ===================================================  ================  =================

   The drawn block takes more of the step into ibf than the schematic, and MFC x8 takes most of
   it out again. We kept eight devices. They cost 0.05 % to 0.12 % of transfer error (layout
   note on the memory gates) and raise the power-down current at ff from 0.44 uA to 0.65 uA.

DAC bias filter
   We gave current_dac a filter like that of si_integrator1 and a reset input for its bypass.
   MS and MBN took their gates from ibf, with RF (six res_high_po_0p35 of L 185 in series,
   about 1.1 MOhm) from the diode line ib, MFC (nfet_01v8_lvt W/L 20/20 x4, about 14 pF) on
   ibf, and MFN (nfet_01v8_lvt W/L 0.42/0.15) across RF on rst. The rst port went to int_reset
   in top and to the reset net of every bench. si_integrator1 was extracted, with MFC x8.

   ===================================================  ================  =================
   Run                                                  Worst             Over 0.5 %FS
   ===================================================  ================  =================
   supply_step, ss, 8 samples, no DAC filter            0.480 to 0.713 %  6 of 8
   supply_step, ss, 8 samples, DAC filter               0.368 to 1.535 %  6 of 8
   ===================================================  ================  =================

   The filter works as a filter. A step moves ibf by 30 uV to 40 uV, which is 0.02 % of the
   DAC current, and the clocks after the steps within p2 at +2.7 FS fell from about 0.3 %FS to
   below 0.1 %FS on most samples. Samples 4 and 5 read 0.53 and 0.37 %FS. Samples 1 and 6 read
   1.39 and 1.54 %FS, in the clocks after the steps within p2 at -2.7 FS.

   The DAC bias does not settle within the reset. MFC on ib takes the start-up current of
   bias_ref, which charges 14 pF to 0.72 V at 3.25 uA in about 3 us. In the reference bench at
   ss the DAC level is zero 0.9 us after bias_en, 1.5 % low at 3.75 us and still 0.9 % low after
   release, where the unfiltered DAC is at 5.474 uA from 0.9 us on. In a plain copy of
   supply_step sample 1 at ss, ibf still rises by 0.2 mV a clock through all 25 test clocks,
   so the DAC current drifts by about 1 % over the record.

   The same copy, run without the hs compatibility mode that the bench runs in, read 0.350 %FS
   against 1.389 %FS. The figure with the filter therefore depends on the simulator's handling
   of the slow node as much as on the circuit, and we did not adopt the filter.

   We did not run the filter at ff, nor the integrator, reference at tt and ff, or loops
   benches, with the filter.

Reworked core
   The rework of the integrator core for noise and headroom (model SNDR note) moved the step
   the wrong way. Over the bench's 8 extracted samples:

   .. list-table::
      :header-rows: 1

      * - Core
        - ss
        - ff
      * - First core, CI run on 3a34605
        - 0.480 to 0.713 %FS
        - 0.343 to 0.481 %FS
      * - Reworked core, replica branch of one unit
        - 1.03 to 29.7 %FS
        - 0.58 to 0.79 %FS
      * - Reworked core, replica branch of four units, CI run on 782b560
        - 0.707 to 0.828 %FS
        - 0.584 to 0.706 %FS

   The second row came from vbp still settling when the test clocks began (the note on vbp's
   slew at ss). With four replica units the shift is mostly a lasting error after the steps
   within p2 at +-2.7 FS, 0.4 to 0.7 %FS, and it is there without mismatch too: a plain copy of
   sample 1 at ss with mismatch off and the integrators' schematics read 0.551 %FS. Three
   changes made little difference in that copy: a 10 pF capacitor from vgg to vdd
   (0.600 %FS), T_P at 20 units with T_N at W/L 3/4 for more CMFB current on p2 (0.557 %FS),
   and the I_G reference diode fed from ibf through a PMOS mirror in place of vbp
   (0.523 %FS). None is adopted. We have not traced which path carries the steps within p2 in
   the reworked core. The unfiltered DAC bias is the one that the next step addresses.

Next step for the DAC
   The filter capacitor must not load the diode during start-up. A smaller MFC, near 2 pF, with a
   longer RF keeps the filter time and lets the bias slew in under 0.5 us. Any figure should come
   from the bench's own run, in its compatibility mode.

Run
   The reworked core's rows come from `signoff sim signoff/si_dsm.toml supply_step` at ss and ff
   with 8 samples, and the three changes from plain ngspice copies of its ss sample 1 deck.
   supply_step bench at ss with 8 mismatch samples, extracted si_integrator1, schematic
   current_dac, with and without the filter (signoff sim signoff/si_dsm.toml supply_step
   --corner ss --samples 8 -j 3). Reference bench at tt, ss and ff with the filter. Plain
   ngspice copies of the ss reference deck with and without the filter and of supply_step
   sample 1 with ibf written out.
