Integrator: vbp slow to settle after power-up at ss
====================================================

Symptom
   With T_P and its copies moved to the regular pfet_01v8, the supply-step bench read 1.0 to
   29.7 %FS at ss over its 8 extracted samples, against 0.48 to 0.71 %FS before. The largest
   shifts came at clocks with no supply step in them. The integrator bench at ss showed the
   tails of the drawn block 30 mV closer to triode in the first clocks after the reset than
   later.

Cause
   vbp was still 0.13 V above its settled value three clocks after the reset in sample 1, and
   the memory gates of pair A sat near 0 V. vbp carries the gates of all T_P units and their
   copies, about 10 pF, and a single unit (2.5 uA at ss) pulls it down from vdd. A regular PMOS
   at ss, -40 C needs about 1.26 V of gate drive against 0.75 V for the LVT device, so vbp has
   further to go on twice the capacitance, and it took about 6 us where the benches allow 3 to
   5 us after the supply ramp.

   The same single unit set the CMFB current's mismatch. Over 8 mismatch seeds at ss (an .op of
   the noise deck, schematic) the CMFB current spread from 3.1 to 7.0 uA and X from 0.16 to
   0.24 V, because the T_P copy of the MRP unit is 19 times larger than the unit.

Fix
   The replica branch carries four units: MRP x4, the T_P replica MPR x4, its cascode MGR at
   the T_G density (W/L 160/2) and the cascode MRC W/L 80/0.5. vbp slews four times faster, and
   the CMFB current spreads from 3.9 to 6.1 uA over the same seeds, X from 0.18 to 0.22 V. The
   supply-step bench at ss read 0.558 %FS on sample 1 and 0.551 %FS without mismatch with this
   change on the schematic, and the integrator bench's margins on the drawn block at ss rose to
   at least 60 mV. The branch costs about 9 uA of supply current.

Run
   `signoff sim signoff/si_dsm.toml supply_step` and a copy of its ss sample 1 deck with the
   integrators' schematic subcircuits swapped in and the waveforms written out; the mismatch
   .op runs used the noise deck with MC_MM_SWITCH set and seeds 1 to 8. The copies are not
   kept.
