Integrator: bias filter resistor on res_xhigh_po
================================================

Symptom
   The bias-line filter of both integrators used one res_xhigh_po_0p35 of L 150. In ngspice
   that device loses its temperature coefficient, is slow, and can give a false operating
   point.

Fix
   The filter resistor is six res_high_po_0p35 segments of L 185 in series (rf1 to rf5
   between them, each with its 5 fF wire load). A plain ngspice operating point gives
   1.11 MOhm at tt, 1.19 MOhm at ss and 1.01 MOhm at ff, against 1.11, 1.27 and 0.94 MOhm for
   the old device, so the filter stays near 10 us with MFC.

Run
   Plain ngspice operating point of both resistors at tt, ss and ff, then the integrator
   bench at tt, ss and ff.
