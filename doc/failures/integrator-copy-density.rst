Integrator: output copy gain off by the level-shifter current
=============================================================

Symptom
   With the steering drop fixed, the copy of pair B still read 0.5% to 1.1% above half of its
   current at every corner, and the source node of the copy sat 4 mV to 7 mV away from that of
   pair B.

Cause
   Two things set the copy at a different current density from pair B. The memory transistors
   were one two-finger device while the copy was one finger. The level shifter's T_LP and T_LN
   differ by 0.35 uA to 0.6 uA, because they sit at different Vds, and the difference flows
   through pair B only. A pair's gain goes with the square root of its density.

Fix
   Memory and copy transistors are the same W/L 5/2 finger repeated with mult, and the copy
   source node gets a dummy level shifter (MLC, MLPC, MLNC) scaled to the copy, so it carries
   the same T_LP minus T_LN error. The copy gain came within 0.35% at tt, ss and ff. A dummy
   drawn with other widths and lengths than T_LP and T_LN still left 0.3% at ss, so T_LP and
   T_LN of every pair are now two of the same half-width and double-length fingers that make up
   the dummy. That took the integrator bench at ss from 0.95% to 0.66%.

Run
   Integrator bench at tt, ss and ff, first with ideal scratch stand-ins and then with the real
   clock_phases, bias_ref and current_dac.
