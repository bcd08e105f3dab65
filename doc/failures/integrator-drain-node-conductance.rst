Integrator: state lost through the drain-node conductances
==========================================================

Symptom
   The first working integrator lost about 2% of the state in every half period, and the
   integrator bench read 5.9% transfer error at tt. Later, with the real reference at ss, the
   bench read 1.04%, with most of the error on steps that took the state out to 3.3 FS.

Cause
   Each sampled current differs from the ideal one by the differential current of the other
   devices on the drain node. The GGA sink sits on the amplifier output and sees the whole gate
   swing (74 mV at 2.3 FS), and T_P sees the drain-node difference, which is the gate swing
   divided by the intrinsic gain of T_G (about 60 with L = 1). With a plain sink and L = 0.5 for
   T_G these terms were 107 nA and 144 nA on a 14.7 uA sample.

Fix
   The GGA sink is cascoded (MU, gate on vcn), T_G has L = 1 and T_P L = 2. The memory
   transistors went from W/L 5 to W/L 10 (Vov 0.15 V to 0.1 V), which halves the gate swing for
   the same current. The error at ss dropped to 0.87%.

Run
   Integrator bench at tt with ideal scratch stand-ins, and a probe of every drain-node device
   current at the end of each phase. The ss figure is from the integrator bench with the real
   clock_phases, bias_ref and current_dac.
