Bias reference: start-up that stopped too early or never began
==============================================================

Symptom
   After the NMOS cascodes were added, the reference bench printed startup_us = 12 (never started)
   at ss and in the supply-ramp case at tt and ff. A second version started from bias_en at every
   corner but still failed the supply ramp at tt.

Cause
   The first detector charged a node from a PMOS copy of the core current and stopped the kick
   once that node was high. The pull-up of the mirror gates started the copy at once, so the kick
   ended within a few hundred nanoseconds, long before ng (about 4 pF of gate) had charged. At
   low current the core then grows with a time constant of tens of microseconds. In the ramp case
   the detector node sat near 0 V with a PMOS gate capacitor to vdd, which stays depleted while
   the node follows the supply, so the node reached only 0.83 V at 1.8 V.

Fix
   The detector now watches the core itself. Node idle is precharged high in power-down and is
   cleared by an NMOS copy of MN1 (MSD, gate ng), so the kick lasts until ng is near its final
   value. A 0.2 pF MIM capacitor to vdd lifts idle with a supply ramp when bias_en is already
   high. The kick pulls both the mirror and the cascode gates down through long NMOS devices
   (L = 6 um), which keeps the start-up overshoot on the outputs near 4 times the final current
   for 0.2 to 0.4 us. The integrators are held in reset while it lasts. Nothing in the start-up
   circuit draws current once idle is low.

Run
   Reference bench at tt, ss and ff, and scratch runs with supply ramps of 10 ns and 100 us and a
   bias_en pulse that powers the reference down and up again.
