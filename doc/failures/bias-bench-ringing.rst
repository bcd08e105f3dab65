Reference bench: ammeter current rings under trapezoidal steps
==============================================================

Symptom
   Output currents read at one instant differed by about 2% from one time step to the next
   (6.40 uA and 6.53 uA alternately on ib_int1 at tt), and a reading at 10 us and at 20 us seemed
   to show a slow settling tail.

Cause
   The current through a zero-volt source in series with a diode load rings from step to step
   under trapezoidal integration. The node voltages were steady to 1 uV.

Fix
   The reference bench runs with Gear integration, which removes the ringing, so the 2% settling
   test sees the real waveform. Every level is read as an average over a window, never at one
   instant.

Run
   Scratch transient of bias_ref at tt with every output current written per time step.
