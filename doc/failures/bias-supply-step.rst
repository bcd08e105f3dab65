Bias reference: output current after a supply step
===================================================

Symptom
   The supply_step row missed its 0.5 % limit at ss and ff, and about two thirds of the shift
   came from the bias line. With the consumers of the supply_step bench on its outputs, a
   +100 mV step with a 1 ns edge moved every bias_ref output by the same fraction.

   ============  ======  =======  =======  ========  ============
   Corner        5 ns    20 ns    50 ns    200 ns    steady state
   ============  ======  =======  =======  ========  ============
   tt            4.16 %  2.72 %   0.96 %   0.097 %   0.081 %
   ss, -40 C     6.28 %  3.51 %   1.12 %   0.157 %   0.146 %
   ============  ======  =======  =======  ========  ============

   The figures are the change of the current into ib_int1 after the edge. From 20 ns on, the
   other four lines move within 0.05 % of the same figures.

Cause
   Two separate paths carry vdd into the output current.

   - At the edge, the NMOS side of the core takes charge from nodes that follow vdd. Node idle
     rides up 80 mV to 95 mV on its 0.2 pF capacitor to vdd and couples through the gate-drain
     capacitance of MSD, which was 10 um wide, into ng. The gate-drain overlaps of the NMOS
     cascodes (drains on pm and pcas) and the drain junction of MPC1 push g2 up by 4 mV to
     10 mV, and that charge reaches ng through the MNC1 diode. ng has about 5 pF of gate and sits in
     weak inversion (gm/Id about 23), so 1.7 mV on ng runs the core about 4 % high. The core
     loop then needs about 150 ns to recover, and pm lags vdd by 3.8 mV at 5 ns.
   - In steady state, MNC2 has its drain on pm, which follows vdd. At L = 1 um, n2 moves 1.1 mV
     more than ng for 100 mV of vdd, and the core current rises 0.04 %. MN3 had no cascode, so
     pcas moved 3.2 mV against vdd, and the output mirrors, 45 mV above Vdsat, added another
     0.04 % through their own Vds.

   Decoupling capacitors on pm and pcas hold the gate-source voltages through the edge, but
   they slow the core loop. The error at 200 ns then grows from 0.10 % to 0.33 %, and the
   integrator reads a larger shift, because a held pair samples late in the phase.

Candidate
   We left pm and pcas without capacitors and reduced what reaches the core and the outputs.

   ====================  ============  ===========  ============================================
   Device                Before        Now          Reason
   ====================  ============  ===========  ============================================
   MNC1, MNC2            W/L 20/1      W/L 10/2     gain of the NMOS cascodes, less overlap
   MNC3 (new)            none          W/L 5/2      cascode of MN3, so pcas follows vdd
   MPC1, MPC2            W/L 8/1       W/L 16/2     gain of the core cascodes
   MOC1 to MOC5          W/L 8/1       W/L 16/2     output resistance against vdd
   MPB                   W/L 0.42/1.4  W/L 0.42/2   mirror Vsd 0.33 V at tt, off the triode edge
   MSD                   W/L 10/1      W/L 1/1      less charge from idle onto ng
   R1                    L = 177       L = 176.5    current back to 6.5 uA at tt
   ====================  ============  ===========  ============================================

   The same bench now reads as follows.

   ============  ======  =======  =======  ========  ============
   Corner        5 ns    20 ns    50 ns    200 ns    steady state
   ============  ======  =======  =======  ========  ============
   tt            2.37 %  1.97 %   0.67 %   0.042 %   0.025 %
   ss, -40 C     7.95 %  3.21 %   1.57 %   0.165 %   0.099 %
   ============  ======  =======  =======  ========  ============

   The steady state meets 0.05 % at tt but not at ss, and no version settles within a few
   nanoseconds.

   With the candidate, the reference bench still holds at every corner.

   ======  ==========  =============  ============  ==============
   Corner  startup_us  current_ratio  dac_level_ua  bias_supply_ua
   ======  ==========  =============  ============  ==============
   tt      1.37        0.9989         6.500         30.8
   ss      2.66        0.8440         5.494         26.0
   ff      1.08        1.1558         7.520         35.7
   ======  ==========  =============  ============  ==============

   Start-up from bias_en took 0.40 us at tt before. We did not isolate which change slows it.
   All three stay within the 4.08 us for which the integrators are held in reset. The
   power-down leakage of bias_ref into the consumers' diodes at ff, 1.98 V, 85 C is 11.0 nA,
   against 12.7 nA before.

Fix
   Not found. The candidate lowers the plain-ngspice supply_step figure at tt, but at ss it
   settles more slowly between 50 ns and 200 ns after the edge.
   On the supply_step bench at ss it reads 0.48 % to 1.23 % over the 8 samples (mean 0.83 %),
   against 0.42 % to 1.22 % (mean 0.76 %) for the old bias_ref with the same integrators. The
   device count of bias_ref changes, so the mismatch draws of the two runs may differ sample
   by sample. The schematic keeps the old bias_ref. A fix needs a core whose NMOS side takes
   less charge from a supply edge, or a faster ng node (less gate, or more current).

Attempts
   All step figures are from the scratch bench below at tt, ib_int1, +100 mV.

   =========================================================  ======  ======  ======  =======
   Change                                                     20 ns   50 ns   200 ns  steady
   =========================================================  ======  ======  ======  =======
   None                                                       2.72 %  0.96 %  0.10 %  0.081 %
   MIM 30x30 um from pm and 20x20 um from pcas to vdd         1.20 %  0.98 %  0.33 %  0.081 %
   Same, MN3 cascoded, all PMOS cascodes 16/2                 1.16 %  0.95 %  0.30 %  0.065 %
   Same, MSD 1/1                                              1.07 %  0.90 %  0.33 %  0.064 %
   MIM 30x30 and 20x20, NMOS cascodes 5/1, core cascodes 8/1  0.64 %  0.53 %  0.23 %  0.087 %
   Same with MIM 15x15 and 15x15                              1.17 %  0.70 %  0.13 %  0.086 %
   MIM 20x20 and 20x20, NMOS cascodes 10/2, MPB 0.42/2        1.17 %  0.77 %  0.13 %  0.025 %
   Same without the MIM on pm                                 1.94 %  0.67 %  0.05 %  0.025 %
   Same without either MIM (the candidate)                    1.97 %  0.67 %  0.04 %  0.025 %
   Candidate, core cascodes 8/1                               1.85 %  0.65 %  0.05 %  0.032 %
   Candidate, NMOS cascodes 5/2                               1.65 %  0.53 %  0.04 %  0.026 %
   Candidate, NMOS cascodes 20/2                              2.60 %  0.92 %  0.06 %  0.025 %
   =========================================================  ======  ======  ======  =======

   - The NMOS cascodes at 5/2 settle best at tt, but at ss, -40 C, MNC2 has only 0.21 V of Vds
     and the steady state rises to 0.19 %. At 20/2 the steady state at ss is 0.071 %, but the
     edge charge is larger (4.8 % at 20 ns).
   - MPB at 0.42/2.8 gives 0.019 % in steady state at tt, but leaves MPC2 with only
     0.24 V of Vsd at tt.

   The plain-ngspice copy of the supply_step deck at tt without mismatch reads 0.308 % with
   the old bias_ref, 0.256 % with the candidate and 0.407 % with both capacitors.

Run
   Scratch bench with bias_ref driving si_integrator1, si_integrator2 and both current_dac
   cells held static (rst high, phases low) and a diode of the comparator's size, with vdd
   stepped from 1.8 V to 1.9 V at 6 us and back at 8 us, run at tt and at ss, -40 C, 1.62 V.
   Plain-ngspice copy of the supply_step deck at tt. The reference bench at tt, ss and ff.
