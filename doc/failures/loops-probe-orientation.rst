Loops bench: probe orientation and values lost between plots
============================================================

Symptom
   The first runs of the loops bench found no unity-gain crossing of the grounded-gate loop
   (the gain flattened at +5 to +9 dB up to 10 GHz), and a bias check that could not fail.

Cause
   The zero-volt probes in the integrators have their positive terminal on the driven side,
   while the bench took the probe current as the forward current, so Tian's current-injection
   term had the wrong sign. Separately, ngspice keeps a vector in the plot where it was made,
   so the worst margin and the bias flag written in one AC plot were not seen from the next.

Fix
   The bench takes the forward current as minus the probe current, and carries the worst
   margins and the bias flag through the const plot and a shell variable. The formula was
   first checked on a two-pole loop with a known margin (4.3 deg by hand, 4.3 deg by the
   bench's method). The loops then cross at 2 to 10 MHz with 62 to 92 deg of margin.

Run
   signoff sim of the loops bench at tt, and a plain ngspice deck of the two-pole test loop.
