Wake-up sequencer: count flops racing behind a weak clock gate
==============================================================

Symptom
   Runs of the top bench with maximum time steps of 2 ns and 10 ns raised ready 3.3 us apart.
   The synthesised sequencer alone, with 0.3 pF on clk_gated, skipped and repeated counts and
   raised int_reset again in the middle of the count, and never raised ready in 40 us.

Cause
   The clock gate was written as a latch and an AND, and synthesis mapped the AND to
   sky130_fd_sc_hd__and2_0. Its slow edge on the count, reset and retiming flops and on the
   phase generator reached the flops at different times, so some of them sampled the next
   count's bits.

Fix
   The RTL instantiates the kit's integrated clock gate sky130_fd_sc_hd__dlclkp_4, read as a
   black box for synthesis. The same test then counted 42 edges in order, released int_reset
   after 10 gated clocks and raised ready 17.75 us after pd fell, at both time steps.

Run
   Plain ngspice transient of the synthesised netlist at tt with the top bench's clock and pd.
