Wake-up sequencer: count flops racing behind a weak clock gate
==============================================================

Symptom
   Runs of the top bench with maximum time steps of 2 ns and 10 ns raised ready 3.3 us apart.
   The synthesised sequencer alone, with 0.3 pF on clk_gated, skipped and repeated counts and
   raised int_reset again in the middle of the count, and never raised ready in 40 us.

Cause
   The clock gate was written as a latch and an AND, and synthesis mapped the AND to
   sky130_fd_sc_hd__and2_0, which drove the count, reset and retiming flops and the phase
   generator with a slow edge. We took that for a race between the count flops. A later run
   (the note on the sequencer miscount at ff) showed that these flops also miscount under
   ngspice's default truncation tolerance with a strong clock gate, so part or all of this
   failure may have been the simulation. The old gate was not run again with trtol = 3.

Fix
   The RTL instantiates the kit's integrated clock gate sky130_fd_sc_hd__dlclkp_4, read as a
   black box for synthesis. The same test then counted 42 edges in order, released int_reset
   after 10 gated clocks and raised ready 17.75 us after pd fell, at both time steps.

Run
   Plain ngspice transient of the synthesised netlist at tt with the top bench's clock and pd.
