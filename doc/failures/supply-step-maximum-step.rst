Supply-step bench: a longer maximum step moves the first shift of each state
============================================================================

Symptom
   With a maximum step of 1 ns or 2 ns in place of 0.5 ns, sample 1 at ss read the same
   figure within 0.004 %FS, but single clocks moved by more than the 0.02 %FS that a bench
   change may move them.

   .. list-table::
      :header-rows: 1

      * - Maximum step
        - Clock 4 (step up in p1 at +2.7 FS)
        - Clock 13 (step up in p1 at -2.7 FS)
        - Any other clock
        - Analysis time of the two runs
      * - 0.5 ns, as landed
        - 0.150 %FS
        - 0.172 %FS
        -
        - 117 s
      * - 1 ns
        - +0.044
        - +0.028
        - within 0.012
        - 83 s
      * - 2 ns
        - +0.042
        - +0.066
        - within 0.011
        - 71 s

Cause
   The step into p1 falls while the A pairs sample, and the pair settles from it for the rest
   of the phase. That settling is what the bench reads, and it needs the short step. A
   breakpoint at every sampling instant moved no clock by more than 0.002 %FS, so the reading
   itself is not the cause.

Fix
   None. The bench keeps its 0.5 ns maximum step. At ss it took 15.8 CPU minutes for the eight
   samples, about 2 minutes a sample, with one run of ours and up to four of other worktrees on
   8 cores.

Run
   `signoff sim signoff/si_dsm.toml supply_step --corner ss --samples 8`, then plain ngspice
   copies of sample 1 with the maximum step and the sampling breakpoints changed, compared
   clock by clock.

Step guides in the stepped phases
   We tried the short step only where the note above places the need: a 2 ns maximum step,
   and breakpoints from each supply edge to the end of its phase. Each run is a plain ngspice
   copy of sample 1 at ss with the extracted si_integrator1 of 81a6c9a, run beside five to
   seven other ngspice runs, and each is compared clock by clock with a copy at a 0.25 ns
   maximum step.

   .. list-table::
      :header-rows: 1

      * - Setting
        - Largest clock difference from 0.25 ns
        - Figure
        - Analysis time of the two runs
      * - 0.5 ns everywhere, as landed
        - 0.004 %FS (clock 8)
        - 0.4795 %FS
        - 225 s
      * - 2 ns, breakpoints 0.5 ns apart in the stepped phases
        - 0.024 %FS (clock 8)
        - 0.4826 %FS
        - 225 s
      * - 2 ns, breakpoints 1 ns apart in the stepped phases
        - 0.024 %FS (clock 8)
        - 0.4770 %FS
        - 178 s
      * - 0.5 ns everywhere, reltol = 2e-3
        - 0.011 %FS (clock 15)
        - 0.4697 %FS
        - 203 s
      * - 0.25 ns everywhere
        -
        - 0.4774 %FS
        - 360 s

   After each breakpoint ngspice cuts the integration order to one and the step to a tenth of
   the gap to the next breakpoint (dctran.c), so a breakpoint costs several time points.
   Breakpoints 0.5 ns apart took as much time as the 0.5 ns step, and saved nothing. At 1 ns apart they saved a fifth, but the 2 ns step between
   them moved clock 8 six times as far from the fine run as the landed step does. The bench
   keeps its 0.5 ns maximum step and the default reltol.
