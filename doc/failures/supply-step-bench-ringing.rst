Supply-step bench: ammeter ringing after the steering edge
==========================================================

Symptom
   Once the second integrator drove the real comparator and the DACs were steered 2.2 ns to
   2.8 ns after p1 falls, the supply_step bench at tt without mismatch read 18.8 %FS. The
   quiet run's own output no longer held its state from clock to clock, and the shifts came
   in steps of 5 % to 30 % FS that stayed for the rest of a hold.

Cause
   Every node of si_integrator1 agreed within 15 uV between the run with the new steering
   edge and the run with the old one, and the memory gates held their charge, yet the current
   read through the zero-volt sources at the output differed by 0.65 uA. The steering edge now
   falls within the non-overlap gap, where the phases switch, and the trapezoidal integration
   leaves an alternating error on the ammeter current that does not decay. The integrator
   bench met the same effect earlier (integrator bench note).

Fix
   The bench runs with Gear integration. At tt without mismatch it then reads 0.31 %FS, with
   the shift of every clock within 0.05 % of the old bench's figures.

   A 2 ns maximum step in place of 0.5 ns cut the CPU time from 201 s to 130 s a run, but moved
   single clocks by up to 0.05 %FS, so the bench keeps 0.5 ns.

Run
   Plain ngspice copies of the supply_step deck at tt without mismatch. The quiet run alone
   with the int1 nodes, bias lines and output currents written out, once with the steering
   edge after p1 falls and once in the middle of p1, compared at the end of clocks 2 and 3.
   Then the deck with Gear integration at 0.5 ns and at 2 ns maximum step.
