Integrator bench: ammeter currents ring under trapezoidal steps
===============================================================

Symptom
   With the real clock_phases, bias_ref and current_dac, the integrator bench read 9.5% at ff
   and 3.1% at ss, while the same cell read 0.5% with ideal stand-ins. The errors came in pairs
   of opposite sign on neighbouring clocks.

Cause
   The output current read through the zero-volt sources between si_integrator1 and
   si_integrator2 wandered by up to 400 nA within p1, while the copy transistor currents stayed
   steady to 5 nA. The wandering is ringing of the trapezoidal integration, not circuit
   behaviour.

Fix
   The bench runs with Gear integration. The output current then follows the copy currents to
   within 4 nA, and the same cell read 0.29% at tt, 0.87% at ss and 0.29% at ff.

Run
   Integrator bench at ff with the real cells, output current and copy currents read at 14
   instants of one p1.
