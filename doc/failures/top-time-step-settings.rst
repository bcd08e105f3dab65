Top bench: looser time-step settings drop bits at ss
====================================================

Symptom
   The top bench takes 13.1 to 15.7 CPU minutes a corner, over the aim of about 10. Three
   settings that cut its time broke its own rows.

   .. list-table::
      :header-rows: 1

      * - Setting
        - tt
        - ss
        - ff
        - CPU minutes
      * - as landed: guides 0.25 ns apart, reltol = 2e-3, 10 ns maximum step
        - 0.098 %FS, no clock lost
        - 7.34 %FS, no clock lost
        - 5.39 %FS, no clock lost
        - 13.3, 15.7, 13.1
      * - one guide with breakpoints 0.5 ns apart, reltol = 3e-3, 100 ns maximum step
        - no figure
        - no figure
        - not run
        - 8.3, 8.4
      * - one guide with breakpoints 0.5 ns apart, reltol = 2e-3, 100 ns maximum step
        - 0.109 %FS, no clock lost
        - 17.8 %FS, 9 clocks lost
        - not run
        - 8.9, 9.3
      * - guides as landed, reltol = 2e-3, 100 ns maximum step
        - not run
        - 23.4 %FS, 24 clocks lost
        - 5.21 %FS, no clock lost
        - 10.8 (ss), 9.9 (ff)

   A lost clock is one whose recorded bit differs from the decision that the first DAC steered
   (bit_steering). With reltol = 3e-3 the tracking script stopped at tt and ss, because in 102
   of 423 clocks at tt both DAC output switches reported 4 to 5 uA.

Cause
   The steps between clock edges are set by the maximum step, and at ss the kit flip-flops
   lose bits once those steps grow past 10 ns, even with the guides in place. Breakpoints
   0.5 ns apart let the step reach 0.2 ns in the guide window, against 0.125 ns with the
   landed guides. That saved a tenth of the time points at tt, but we have not shown it safe at
   ss on its own. reltol = 3e-3 makes the reported drain currents of the off DAC switches
   unreliable, as the device current note describes for 2e-3, but in a quarter of the clocks.

   In cut 60 us runs at tt (Newton iterations, which do not depend on the machine's load), the
   landed guides added 14 % to the iterations, a 40 ns maximum step saved 10 %, reltol = 3e-3
   saved 10 % more, and abstol = 1e-10 or vntol = 1e-5 saved nothing.

Fix
   None yet. The bench keeps its landed settings. A maximum step between 10 and 100 ns, or
   guides 0.5 ns apart with the 10 ns step, still needs a full run at ss.

Run
   `signoff sim signoff/si_dsm.toml top` at tt, ss and ff with each setting, two runs at a time
   beside one other ngspice run of ours and up to three of other worktrees (load 4 to 8 on 8
   cores). The trtol = 1 run at tt with the default reltol and the landed guides read
   0.0515 %FS in 35 CPU minutes.
