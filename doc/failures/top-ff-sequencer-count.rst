Top bench: sequencer miscounting at ff under a loose time step
==============================================================

Symptom
   The top bench at ff never raised ready, so every figure of the run was void. The same
   netlist at tt raised ready 17.76 us after pd fell. In a plain ngspice copy at ff,
   int_reset fell one clock late, rose again after 12 clocks and fell once more.

Cause
   The synthesised sequencer alone at ff counted correctly. With clock_phases loading
   clk_gated it skipped and repeated counts at maximum steps of 10 ns, 5 ns and 2 ns. It
   counted correctly at 10 ns with trtol set to 1 or 3 for the whole 30 us, and at a 0.2 ns
   step over the first 14 clocks, which is as far as that run went. The count is therefore
   lost in the integration of the flip-flops' internal nodes, not in the logic. The clock
   edges on clk_gated were clean and 408 ns apart in every case.

Fix
   The top bench first set trtol = 3, which still let the retiming flop drop bits at tt. The
   cause and the present fix, breakpoints that hold the step short after each rising clock edge,
   are in the note on flip-flops storing the wrong state under long time steps.

Run
   Plain ngspice transients of the synthesised sequencer with clock_phases at ff, 1.98 V,
   85 C, for 30 us at each step size and tolerance.
