Integrator: sampling-switch dummies on the wrong edge
=====================================================

Symptom
   The half-size dummies MDA and MDB, driven by p1 and p2, turned on only 0.01 to 0.12 ns
   after their main switches opened, so at another corner or with mismatch the dummy could
   form its channel while the main switch still tied the memory gate to the GGA. Its charge
   then comes from the GGA and does not cancel anything.

Cause
   clock_phases drives p1 and p1b from separate inverters, and p1b rises 0.05 to 0.09 ns
   after p1 falls. The main switch opens early on the p1b edge and the dummy opens late on
   the p1 edge, so the two nearly coincide.

Fix
   The dummies are driven by p1d and p2d. p1d falls 12.9 to 20.6 ns after p1 (ff, tt, ss), so
   the dummy takes back the switch charge well after the memory gate is isolated, and it
   turns off 3.6 to 6.0 ns after the main switch has closed again, while the GGA holds the
   gate.

Run
   Plain ngspice run of clock_phases at tt, ss and ff (edge times against the fall of p1),
   then the integrator bench at tt, ss and ff.
