Bias reference: short-channel logic leaking in power-down
=========================================================

Symptom
   With bias_en low at ff, 1.98 V, 85 C, bias_ref with two current_dac cells drew 38 nA, with
   standard-Vt PMOS cascodes in the reference at that time.

Cause
   An operating point with every device current listed showed the kick inverter alone carrying
   37 nA. Its PMOS, at L = 0.15 um, is off with its gate at vdd, and a minimum-length pfet_01v8 at
   that corner leaks tens of nA per um.

Fix
   Every gate of the start-up and enable logic now has L = 1 um. Speed does not matter there.
   The same state then drew 0.7 nA. With the LVT cascodes now used it draws 13 nA.

Run
   Scratch power-down bench at ff with bias_en low and the DAC steering inputs in their
   power-down levels.
