Integrator: CMFB gate left floating between the phases
======================================================

Symptom
   The single CMFB pair's gate was switched between the level shifters of pair A (la) and pair
   B (lb) on p1 and p2, and floated in the non-overlap gap. Charge injection moved it by 7.7
   to 10 mV there, and la and lb differed by 29 mV, so the CMFB current stepped by about
   1.4 uA between the phases. With W/L 1/1 sinks (about 3.4 mV sigma Vt) the differential
   part of that step integrates as about 0.4 %FS of offset per sigma.

Cause
   A constant differential CMFB current cancels between the two pairs, but a current that
   differs between p1 and p2 is summed every clock. The step comes from the gap and from
   the mismatch of two small sinks.

Fix
   =========  ===================================  ===========================================
   Devices    Before                               After
   =========  ===================================  ===========================================
   MKA MKPA   gate switch to la on p1, p1b         on p1d, p1db
   MKB MKPB   gate switch to lb on p2, p2b         on p2d, p2db
   MNP MNN    nfet_01v8 W/L 1/1                    W/L 3/4, 12 um2, about 1 mV sigma Vt
   =========  ===================================  ===========================================

   p1d and p2d overlap by 4.5 to 7 ns (clock_phases at tt, ss and ff), so one switch is always
   closed and the gate never floats. During the overlap both shifters are tied through two
   switches, which moves the held pair's X for a few nanoseconds but not its held gates. The
   sampling pair's shifter takes the gate 3.6 to 6 ns after its phase starts, and holds it to
   the end of the phase. W/L 4/4 was tried first. It lowered X by 40 mV and left tail B 42 mV
   above Vdsat at ss, so the sinks went to W/L 3/4.

Run
   Integrator bench at tt, ss and ff (input_offset_pct, nominal) and at tt with 8 mismatch
   samples (make integrator-offset). Loops bench at tt, ss and ff.
