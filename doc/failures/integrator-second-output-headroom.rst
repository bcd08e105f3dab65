Integrator: output sources of si_integrator2 against the comparator input
=========================================================================

Symptom
   With the comparator as its real load, the output common-mode sources MOP and MON of
   si_integrator2 left saturation near full state. Against the ideal load at vdd - 0.32 V they
   kept about 85 mV, but the comparator input resistors turn the output current into a swing
   of about 0.2 V each way, and at ff at the latch instant MOP had 0.18 V of |Vds| against
   0.245 V of Vdsat.

Cause
   MOP and MON shared vbp with T_P, so their overdrive was that of T_P, and they sourced
   exactly half the copy tail, so the comparator input sat where its own resistors and sinks
   put it, 0.1 to 0.2 V below vdd on the high side of the swing.

Fix
   MOP and MON take their gate from their own diode MOB (pfet_01v8_lvt W/L 7/1 x2, fed by one
   unit MOBN), and are W/L 7/1 x11 at the same density. Their overdrive is about half that of
   T_P, and they carry 11 of the 12 units of the half copy tail, so the comparator input
   resistors carry the missing unit and the input sits about 60 mV lower. Only the sign of
   the second integrator's output matters to the quantizer.

Results
   Least Vds minus Vdsat of MOP and MON over the test clocks, schematic, integrator bench:

   ======================================  ==========  ==========  ==========
   Version                                 tt          ss          ff
   ======================================  ==========  ==========  ==========
   own bias, 12 of 12 units                3 mV        25 mV       -14 mV
   own bias, 11 of 12 units (adopted)      27 mV       45 mV       10 mV
   ======================================  ==========  ==========  ==========

   The margin is positive at every corner but still below the 50 mV that the plan keeps on
   every node, at tt and ff. It is least at the largest states of the bench (2.2 FS), where
   the comparator's decision is not close. A lower comparator input level, or a second unit
   of shortfall, would give the rest.

   With the reworked core, doubling MOP, MON and their bias diode MOB (22 and 4 units) for a
   lower Vdsat gave 45, 65 and 19 mV at tt, ss and ff. But the comparator's characterisation in
   model_sndr then failed at ss, with the comparator deciding -1 at +8.2 nA and +1 at -27.6 nA,
   so the 11 units on their first width stay, and the margin stands in the pending list.

Run
   Integrator bench at tt, ss and ff with the comparator loading si_integrator2, and
   `signoff sim signoff/si_dsm.toml model_sndr --corner tt,ss,ff` for the doubled sources.
