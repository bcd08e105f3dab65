Top bench: kit flip-flops storing the wrong state under long time steps
=======================================================================

Symptom
   With trtol = 3 the top bench read 3.07 %FS at tt, 7.18 %FS at ss and 5.42 %FS at ff, while the
   same cells gave 0.07 %FS at tt with trtol = 1. Every error above that base was a whole
   multiple of 1 %FS, one clock in 200. Under the default tolerance the count flops miscounted at
   ff, and ready never rose.

Cause
   In five clocks of the trtol = 3 run at tt the recorded bit was not the decision that the DACs
   steered. At the first of them the retiming flop (sky130_fd_sc_hd__dfrtp_1) stored 0 at a clean
   clk_gated edge with its input held at 1 for over 500 ns. The kit's cell netlists carry no
   junction areas, so their inner nodes hold a few femtofarads, and the charge on them is below
   ngspice's CHGTOL of 1e-14 C. Truncation control then hardly watches those nodes, the step just
   after a clock edge grows to about 1 ns while the flops switch, and Newton settles the latch
   pair in its other stable state.

   The count alone, with clock_phases on clk_gated at ff, shows the same thing. Under the default
   tolerance int_reset fell 7.96 us after pd instead of 4.69 us and ready never rose. With
   chgtol = 1e-18 int_reset rose again after falling and ready came at 20.2 us. With trtol = 1
   the count was right at twice the CPU time. One clock net without skew feeds every flop, and
   the count is right once the step is short, so this is the simulation and not a hold race.

Fix
   The top bench places breakpoints every 0.25 ns from 0.2 to 1.95 ns after each rising clock
   edge, from two pulse sources on their own nodes. A first spacing of 0.1 ns put half of all
   time steps into those 2 ns, and the sequencer runs counted right at 0.25 and 0.5 ns too. The
   guides keep the step short only while the flops switch. With them the count and the retiming were right at tt, ss and ff under the default
   tolerance, and the tracking script now counts the clocks whose recorded bit differs from the
   steered decision, which must be zero.

Run
   Plain ngspice decks of the synthesised sequencer with clock_phases, pd released after 12.5
   clocks and a fixed pseudo-random y, at each corner for 30 us and 60 us. Top at tt by
   `signoff sim signoff/si_dsm.toml top --corner tt` with the guides and KLU under the default
   tolerance (0.088 %FS, no disagreeing clock), and the same deck with trtol = 1 (0.058 %FS).
