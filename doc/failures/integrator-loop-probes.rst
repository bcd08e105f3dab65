Integrator: loop probes that LVS cannot match
=============================================

Symptom
   The netlist that xschem writes for LVS (lvs_ignore set) dropped the zero-volt probes
   vprobe_gga_p, vprobe_gga_n and vprobe_cmfb instead of shorting them. The GGA outputs then
   stayed apart from the sampling switches, and the CMFB gates apart from the level-shifter
   switches, so a drawn integrator could never match its schematic.

Cause
   The probes were product devices marked lvs_ignore=short, which xschem 3.4.7 treats as
   open. The wire-load capacitors carried the same marking, where it happens to be harmless.

Fix
   Both integrators hold no probe and no ideal element. The GGA output net gga_out_p (and
   gga_out_n) now runs straight to the sampling switches, and the CMFB gates and their switches
   share the net cmfb_gate. The wire loads are marked lvs_ignore=open.

   The loops bench runs bench copies, si_integrator1_loops and si_integrator2_loops, which
   si_dsm.loop_copy writes from the xschem netlists (make loops-copy). The copy moves the
   sampling switches to gga_switch_p and gga_switch_n, and the level-shifter switches to
   cmfb_sense, and puts the probes between the old and new nets with their positive terminal
   on the driven side. A test fails while a copy in the deck differs from the netlists.

Run
   xschem netlist with lvs_ignore set (no capacitor and no source left, and no net with a single
   connection), and the loops bench at tt, ss and ff.
