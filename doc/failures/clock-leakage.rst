Clock phases: PMOS leakage in power-down
========================================

Symptom
   With pd high and the clock running, the first cut of clock_phases drew 0.88 uA at ff, 1.98 V,
   85 C, nine times the share we allow it.

Cause
   In the kit models a pfet_01v8 at L = 0.15 um leaks about 57 nA per um of width at that corner,
   against 2 pA at L = 0.25 um and 45 pA for an nfet_01v8 at L = 0.15 um. In power-down the four
   phase drivers hold their PMOS off with 2 um each, and every small inverter with a low output
   adds its own share.

Fix
   Every PMOS in the cell now has L = 0.25 um, widened to keep its drive. The output NMOS went down
   to 1 um, which also evens the rise and fall of the 0.3 pF outputs. The cell now draws 0.66 nA in
   the same state.

Run
   Scratch bench of clock_phases at ff with pd raised while the clock runs, and an operating point
   with every device current listed to find the leaking devices.
