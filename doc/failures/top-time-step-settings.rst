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

With the extracted block and guides at both edges
   Once si_integrator1 was judged extracted, the guides repeated after the falling clock edge
   (note on the bias enable at a falling edge) and the state read from replicas, we tried the
   settings below. CPU figures of the shortened runs are 60 us copies of the deck at tt run in
   plain ngspice beside five to seven other runs. The full runs are `signoff sim` at each corner
   with six to eight runs on the machine.

   .. list-table::
      :header-rows: 1

      * - Setting
        - Result
        - CPU
      * - guides 0.25 ns apart after both edges, reltol = 2e-3, 10 ns maximum step
        - no clock lost at tt, ss or ff; 0.2495 and 0.157 %FS at tt against 0.2405 and
          0.1608 %FS at trtol = 1
        - 24.1, 25.5 and 24.3 minutes at tt, ss and ff with eight runs on the machine
      * - guides 0.5 ns apart from 0.2 to 1.7 ns after both edges, reltol = 2e-3, 10 ns
          maximum step (adopted)
        - no clock lost at tt, ss or ff; 0.2354 and 0.1525 %FS at tt
        - 20.9, 19.9 and 20.3 minutes with six runs on the machine
      * - guides 0.25 ns apart after the rising edge and 0.5 ns apart after the falling edge
        - no clock lost at tt, ss or ff; 0.235 and 0.1517 %FS at tt
        - 22.1, 21.9 and 20.1 minutes with six runs on the machine
      * - the same with a 40 ns maximum step
        - no clock lost; 0.2872 %FS at tt
        - 3 % less
      * - reltol = 3e-3
        - 2 clocks lost at ff
        - 15.4, 16.1 and 14.7 minutes with six runs on the machine
      * - reltol = 3e-3, trtol = 10
        - 1 clock lost at tt, 4 at ff
        - 13.4, 15.5 and 14.3 minutes with six runs on the machine
      * - device bypass, reltol = 2e-3 or 1e-3
        - supply current 3.5 % to 5.8 % above the run at trtol = 1 over the same 30 us
        - a third less in the shortened run
      * - Gear integration
        - not run in full
        - 77 % more in the shortened run
      * - trapezoidal damping, xmu = 0.45
        - not run in full
        - 4 % fewer Newton iterations, no less time in the shortened run

   In a run with guides after the rising edges only, 43 of the 153 time points in a clock fell
   in the guide window. Between the edges
   the 10 ns maximum step sets about 30 points a clock. We adopted the guides 0.5 ns apart after
   both edges, the cheapest setting that lost no clock. The guides 0.25 ns apart took 24.0, 25.2
   and 24.1 CPU minutes in a CI run with four benches at a time, as much as beside seven other
   runs, so the load on the machine does not explain the cost. Top stays over the 15 minutes a
   corner aimed at, which stands in the pending list.

Shorter tracking windows
   The tracking windows held 200 clocks, although no row names their length, and the run took
   about 19 CPU minutes a corner. The corrected mean takes the first integrator's change of
   state over the window, so it is exact for an ideal integrator whatever the length, and the
   windows now hold 64 clocks. With si_integrator1 extracted and the guides that follow the
   comparator's decision (note on the bitstream flop's late input), top took 603 s at tt against
   1172 s for the deck with 200-clock windows on 81a6c9a, both in `signoff sim
   signoff/si_dsm.toml top --corner tt` beside four to six other runs.

   .. list-table::
      :header-rows: 1

      * - Run at tt
        - +40 % FS
        - -40 % FS
        - Supply current
        - Disagreeing clocks
      * - 200-clock windows, as landed
        - 0.2354 %FS
        - 0.1525 %FS
        - 0.48146 mA
        - 0
      * - the same run, last 64 clocks of each segment
        - 0.2305 %FS
        - 0.1612 %FS
        -
        - 0
      * - 64-clock windows, guides to 7.7 ns after the falling edge
        - 0.2337 %FS
        - 0.1482 %FS
        - 0.48138 mA
        - 0

   The two decks are equal up to the start of the first tracking segment, where the added
   guides begin. From there to the new input step, 4 of 136 recorded bits differ between the
   runs, at 34.8 to 36.5 us, and in both runs every recorded bit is the decision that the first
   DAC steered. The bits follow the time points once those differ, so the loop takes another
   path with the same mean.

   In the CI run on 3a34605, with one bench on each of 8 cores, top took 7.7, 7.7 and 8.2 CPU
   minutes at tt, ss and ff, under the 15 a corner aimed at, and no clock disagreed.
