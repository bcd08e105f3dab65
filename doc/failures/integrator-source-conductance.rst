Integrator: transfer error from T_P's conductance with a strong-inversion memory
==================================================================================

Symptom
   With the memory pairs moved to W/L 3/2 in two units (Vov 0.2 V) for the sampled noise, the
   integrator bench read 1.80 % at tt and 3.08 % at ss on the schematic, against 0.32 and
   0.65 % before. The error grew with the state, as a loss of about half a percent of the state
   every clock.

Cause
   A strong-inversion pair needs about twice the gate swing for the same current. The GGA holds
   the drain node through T_G's intrinsic gain, so the drain node moves by the gate swing over
   that gain, and the drain-node conductance turns the move into a current error. At ss the
   drain node carried 21 to 23 uS, 16 to 20 uS of it from T_P, and T_G (L 1) had a gain of 46
   to 55, 13 to 20 at ff, 1.62 V, 85 C. Giving T_P more Vds helped (0.51 % at 174 mV over
   Vdsat against 0.86 % at 96 mV), but at ff, 1.62 V, 85 C the same volts were needed by T_G.

   The T_P replica cascode MGR was a second limit. Its Vds is T_P's Vsg less T_P's Vds, whatever
   its size, and with an LVT T_P that left it 25 to 90 mV inside triode at ff. Raising the GGA
   gate diode to free it took the volts from T_P again.

Fix
   T_P and all its copies on vbp (replica, level-shifter sources, output sources, pseudo load,
   cascode and sink bias) are regular pfet_01v8 at W/L 10.5/3. Its higher threshold does not
   enter the signal stack, because only T_P's Vds does, and it gives MGR over 500 mV. T_G is
   W/L 160/2 in 16 fingers, for a gain near 100 and a Vdsat near 0.1 V. The bench then read
   0.15 to 0.63 % on the schematic at tt, ss, ff, ss at 85 C and the two 1.62 V and 1.98 V
   crossings, and the GGA gate diode could be set for T_G at ff, 1.62 V, 85 C.

   T_P at L 3 and L 4 with an LVT device lowered its conductance by 18 and 26 % only, and T_G
   at L 1.5 gave 0.87 % at ff, 1.62 V, 85 C, so neither was enough alone.

Run
   The integrator bench deck of `signoff sim signoff/si_dsm.toml integrator --schematic` and an
   .op of the noise deck printing gds, on hand-edited copies of the schematic netlist. The
   copies are not kept.
