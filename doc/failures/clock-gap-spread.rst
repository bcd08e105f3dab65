Clock phases: non-overlap gap spread over the corners
=====================================================

Symptom
   With a res_high_po and MIM delay unit read by ordinary inverters, the gap from p1 falling to
   p2 rising was 7.6 ns at tt, 11.9 ns at ss and 5.9 ns at ff. The window is 5 to 10 ns, and no
   choice of the RC could fit both ends.

Cause
   The RC itself moves by about 1.5 times from ff to ss, with the resistor and the MIM both high at
   ss. The gates that read the slow ramp and drive the 0.3 pF outputs slow down about 2.5 times at
   ss, 1.62 V and -40 C. Readers with a shifted threshold, meant to trip later at ff, made it worse,
   since their weak device gave slow edges of their own (gap 21 ns at tt and 32 ns at ss).

Fix
   The MIM is replaced by a gate capacitor of an hvt PMOS with its source, drain and well on vdd.
   On a falling ramp it stays depleted until the ramp is |Vtp| below vdd, which happens later in
   the swing at ss, so it adds less capacitance there. The ramp also drives the NOR3 of the other
   phase directly, which removes two gate delays. The steering delays use the NMOS mirror of this
   capacitor for their rising ramps. The gap is now 6.1 ns at tt, 8.9 ns at ss and 5.6 ns at ff.

Run
   Scratch bench of clock_phases at tt, ss and ff with 0.3 pF on every output, and a bench of one
   delay unit alone at the three corners.
