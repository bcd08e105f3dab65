Integrator: wider sampling switches lose more state
===================================================

Symptom
   Sampling switches five times wider (W/L 30/0.35 with 15/0.35 dummies) took the integrator
   bench at tt from 0.32% to 2.25%, with 1.17% of state lost a clock.

Cause
   The dummies take back the channel charge only to first order. The residual grows with the
   switch width and depends on the gate voltage it leaves, so it scales with the state.

Fix
   The switches stay at W/L 6/0.35 with 3/0.35 dummies. At ss, -40 C, 1.62 V their
   on-resistance is 1.9 kOhm to 11.7 kOhm for memory gates at 1.1 V down to 0.8 V, so R_on
   times C_mem (8 ns to 47 ns) is not inside the planned fifth of the settling budget. This
   is an open item. The wider switch did not move the grounded-gate loop gain that the loops
   bench reads, which stays above 0 dB up to 10 GHz either way.

Run
   Integrator bench at tt and ss with the real clock_phases, bias_ref and current_dac, the
   loops bench at tt, and an operating point of one switch at ss, -40 C.
