Clock phases: inverter delay chains save no simulation time
===========================================================

Symptom
   The RC delays of clock_phases (res_high_po with MOS gate capacitors) were thought to cost
   about 30 % of the top bench's CPU time, and a delay chain of inverters was expected to be
   cheaper to simulate.

Cause
   ngspice takes one time step for the whole circuit, and the step is set near each phase edge
   by the integrators, the comparator and the phase drivers together. The slow ramps of the RC
   delays add no time points of their own. We replaced the five RC delays by chains of plain
   inverters and counted Newton iterations, which do not depend on the load of the machine.

   .. list-table::
      :header-rows: 1

      * - Delays
        - Iterations
        - Time points
      * - RC ramps, as drawn
        - 100257
        - 20595
      * - two inverters each, L = 2 um
        - 102124
        - 20837
      * - six inverters each, L = 1 um
        - 114159
        - 23123

   The longer chain also moved the phases: p2d rose 12.6 ns after the clock at tt instead of
   10.8 ns. The analysis times of the same decks spread by 30 % between repeats under a shared
   load, so they cannot tell a few percent apart.

Fix
   clock_phases keeps its RC delays, and its phase timing is unchanged. At the clock_phases
   input, p1 falls 1.11 ns after clk at tt, 1.56 ns at ss and 0.88 ns at ff. The gap to p2
   rising is 5.1, 7.5 and 4.8 ns, p2d rises 4.6, 6.4 and 3.7 ns after p2, and p1d falls 4.9,
   6.6 and 4.2 ns after p2d.

Run
   The top deck at tt cut at 60 us (pd release, wake-up and about 85 converting clocks), with
   the three clock_phases netlists under the bench's landed settings, each run once with
   `rusage all`. A 10-clock deck of clock_phases driving both integrators, both DACs and the
   comparator, with 50 fF on each phase, at tt, ss and ff for the phase edges.
