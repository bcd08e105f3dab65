Integrator: common-mode loop starved on p2 by the DAC
======================================================

Symptom
   After the CMFB sinks T_N were moved to W/L 1/4 at about 3.7 uA, for gm/Id near 5, the loops
   bench found no 0 dB crossing of the first integrator's common-mode loop on p2 at tt, and
   crossings of 99 and 160 kHz at ss and ff, against 1.1 to 2.0 MHz before. The integrator
   bench showed the tail of pair B 80 mV closer to triode than the tail of pair A.

Cause
   The DAC sinks its whole current from one leg on p2d, which is 3.25 uA a leg of common mode.
   The CMFB then carries that much less while pair B samples. With 3.7 uA on p1 it kept about
   0.5 uA on p2, its gm fell tenfold, and X of pair B fell with the CMFB gate.

Fix
   T_P has 19 units in place of 18 and T_N is W/L 2/4. The CMFB carries about 7 uA on p1 and
   4 uA on p2 at tt, X moves less between the phases, and the common-mode loop crosses at 0.9
   to 1.45 MHz in both phases with at least 90 degrees of margin (signoff sim loops at tt, ss
   and ff). With the memory capacitors back at 44 by 44 um, the sampled noise reads 28.0 / 29.1 nA
   (phase A / B) at ff on the schematic, against 28.7 / 29.7 nA with the 3.7 uA CMFB on
   42 by 42 um.

Run
   `signoff sim signoff/si_dsm.toml loops --corner tt,ss,ff`, and the integrator bench deck on
   hand-edited copies of the schematic netlist.
