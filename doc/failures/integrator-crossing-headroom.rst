Integrator: T_G short of headroom at ff, 85 C, 1.62 V
=====================================================

Symptom
   The integrator bench met its row at tt, ss and ff, but at the crossing of the fast corner,
   85 C, with a 1.62 V supply it read 0.92%, and T_G kept only 37 mV above Vdsat.

Cause
   At that crossing the drain nodes sit low while the memory gates, one Vgs above X, do not
   drop with the supply. T_P had 195 mV to spare, the tails about 135 mV, T_G almost none.

Fix
   The headroom was moved from T_P and the tails to T_G. The GGA gate diode runs at a lower
   density, which raises the drain nodes by about 35 mV, and T_L went from W/L 5/1 to 3/1,
   which lowers X and with it the memory gates by about 35 mV. A T_L of W/L 1/1 moved X by
   about 110 mV and left the tails 34 mV at the crossing, so it was not kept. T_G now keeps
   110 mV there and the bench reads 0.70%. The least margin over tt, ss, ff and the crossing is
   93 mV, on the output common-mode sources at ss.

Run
   Integrator bench with the real clock_phases, bias_ref and current_dac at ff with the supply
   set to 1.62 V (signoff sim with --at vdd=1.62), and at tt, ss and ff.
