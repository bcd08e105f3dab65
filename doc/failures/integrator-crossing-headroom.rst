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
   110 mV there and the bench reads 0.70%. The margins of that first fix were read only on the
   devices that the bench probes, and a later .op of the noise deck showed T_G at 87 mV and the
   tails at 84 mV at the crossings, with the vbp cascode MGR in triode at ff and the bias sinks
   12 to 38 mV over Vdsat, so the margin of 93 mV held for the probed devices alone.

Rework
   The reworked core takes X from one device flavour (T_L of the T_N flavour, in weak
   inversion), T_P as a regular PMOS at L 3, T_G at W/L 160/2 and the bias cascodes deeper in
   weak inversion (the model SNDR note and the T_P conductance note). On the schematic the
   integrator bench reads 0.16, 0.54, 0.21 and 0.22 % at tt, ss, ff and ff, 1.62 V, 85 C, and
   its least margins over the test clocks are 85 mV on T_P (ss), 76 mV on T_G (ff, 1.62 V,
   85 C), 88 mV on the tails (ss) and 64 mV on the output sources (ss). An .op at zero and
   +-3.3 FS at the same four corners keeps at least 61 mV on every other main and bias device:
   the GGA sinks 90 mV, the level-shifter sinks 104 mV, the bias sinks 67 mV, the T_P replica
   90 mV and MGR 663 mV. The bench now prints the same margins for the drawn block, from
   replicas outside it, and over tt, ss, ff and the eight crossings the least is 57.6 mV, on
   the replica sink MRP at ss, 85 C (crossing note).

Run
   Integrator bench with the real clock_phases, bias_ref and current_dac at ff with the supply
   set to 1.62 V (signoff sim with --at vdd=1.62), and at tt, ss and ff. The rework's figures
   come from the same bench deck and an .op of the noise deck, run on the schematic netlist of
   the reworked integrators, and from `make crossings` for the drawn block.
