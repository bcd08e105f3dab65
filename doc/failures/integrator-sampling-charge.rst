Integrator: state lost to the sampling switch charge
====================================================

Symptom
   A pair that had settled to within 13 nA of its target moved by 51 nA (0.34%) at the moment
   its sampling switch opened, so the state shrank by about 0.4% a clock at 3.3 FS.

Cause
   The channel charge of the PMOS sampling switch depends on the gate voltage it leaves. The
   two legs sit 74 mV apart at 2.3 FS, so the charge they receive differs by about 0.7 fC, or
   0.2 mV on 4 pF.

Fix
   Each sampling switch has a half-size dummy (MDA, MDB) on the complementary phase, with
   source and drain on the memory gate. The state error fell from 90 nA to about 10 nA a clock
   at tt.

Run
   Probe of the A and B pair currents at the end of each phase in the integrator bench at tt,
   ss and ff, with ideal scratch stand-ins.
