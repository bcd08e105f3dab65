Comparator: wrong small-signal decisions from a coarse time step
================================================================

Symptom
   At ff, inputs of +-0.02 uA and +0.03 uA gave the inverted decision in the scratch bench, whatever
   the previous decision was, while +-0.05 uA were right and tt resolved 1 nA.

Cause
   The bench ran with a maximum time step of 0.2 ns. The latch regenerates with time constants near
   0.1 ns at ff, and the coarse step let both outputs fall together and settle the wrong way. The
   same period rerun with a 20 ps step decided correctly.

Fix
   Every comparator bench now runs with a 20 ps maximum step, and all decisions at tt, ss and ff are
   right. In the same step we made the latch tail weaker (W/L 0.42/0.5 from 2/0.15), so the input
   pair integrates longer before regeneration. We did not rerun the strong tail at the fine step.

Run
   Scratch comparator bench at ff with the sequence 0.05, 0.02, -0.05, 0.02 uA and so on, at both
   time steps.
