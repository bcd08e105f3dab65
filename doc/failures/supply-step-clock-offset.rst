Supply-step bench: clock started off the period grid
====================================================

Symptom
   The first runs of the supply_step bench at tt printed shifts of 60 to 160 % FS, and the quiet
   run's output copy did not follow the planned states.

Cause
   The bench clock started at the end of the 1 us supply ramp, which is 2.45 periods. Every
   sample, input change and supply step was placed on a grid of whole periods from t = 0, so the
   steps fell into sampling phases and the output was read in the middle of a phase.

Fix
   The clock now starts at three whole periods, after the ramp. The same deck without mismatch
   then gave shifts of 0.01 to 0.49 % FS, the largest with the state held at -2.7 FS.

Run
   Plain ngspice copy of the supply_step deck at tt, with the memory gates, X nodes and phases
   written out and compared between the stepped and the quiet run.
