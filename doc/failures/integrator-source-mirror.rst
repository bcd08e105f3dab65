Integrator: T_P starved by its own mirror
=========================================

Symptom
   In the first operating point at tt, T_P gave 52 uA where 71.5 uA was planned. The memory
   tails fell into triode with X at 0.03 V and 0.09 V, and the CMFB sinks carried only 2 uA.

Cause
   T_P was mirrored from a PMOS diode at its own Vsg of 0.64 V, while T_P sat at Vsd 0.18 to
   0.32 V, close to Vdsat. With L = 1 the output conductance cut the copy by a quarter. A
   narrow GGA gate diode also held the drain nodes too close to vdd.

Fix
   The reference branch is now a T_P replica in series with a T_G replica (MPR and MGR), so the
   replica sits at the drain-node voltage and T_P copies the unit current. The PMOS unit went to
   W/L 7/2, and the GGA gate diode (MGB) runs at a higher density so the drain nodes sit 0.34 V
   below vdd. T_P now gives 67 uA for 20 units.

Run
   Scratch transient of si_integrator1 with ideal phases and an ideal 6.5 uA on ib, operating
   point read at the end of p1 and p2, at tt, ss and ff.
