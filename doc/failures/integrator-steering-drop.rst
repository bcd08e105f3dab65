Integrator: output copy error from the next stage's steering switches
=====================================================================

Symptom
   The output copy of si_integrator1 read up to 1% away from half of the B pair's current, and
   the error grew with the state.

Cause
   The input steering switches of si_integrator2 (W/L 3/0.35) dropped 23 mV differential at
   3.3 FS. That voltage reached the drains of the copy transistors and of the PMOS common-mode
   sources, whose output conductance turned it into a differential current.

Fix
   The steering switches are W/L 21/0.35 in seven fingers. The drop is now 4 mV at 3.3 FS.

Run
   Integrator bench at tt, ss and ff with ideal scratch stand-ins, with the copy device currents
   and the output node voltages read at each output sample.
