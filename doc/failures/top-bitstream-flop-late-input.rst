Top bench: the bitstream flop dropped a bit when its input moved late
=====================================================================

Symptom
   The top run at ff, 1.62 V, 85 C, with si_integrator1 extracted, counted one disagreeing
   clock in 400. The bitstream flop, a
   sky130_fd_sc_hd__dfrtp_1 clocked by clk_gated with D = ready and y, took y = 1 at the rising
   edge at 129.535 us. Its output then fell at 129.740 us, while the clock was low and the flop
   should have held.

Cause
   We reran the deck to 130.6 us with every node written out from 128.8 us. The falling edge
   came at 129.735 us, and y fell 3.9 ns later, after the step guides had ended. The time step
   across that move was 0.52 ns. In that single step the master followed D as it should, but
   the slave node of the flop went from 1.62 V to 0.08 V with its pass gates off, the inverted
   output rose to 1.36 V and the node between the two feedback PMOS devices came out at
   -3.1 V. No real circuit does that. The flop is right, and the integration is at fault: the
   kit's cell netlists give the transistors no diffusion areas, so the internal nodes carry
   almost no capacitance, and Newton can settle such a latch in the wrong state when a long
   step spans a fast edge.

   The guides held the step short from 0.2 to 1.7 ns after each clock edge, which covers the
   flops' own switching but not the comparator's decision. Over the 20 to 45 moves of y in each
   run, y and D moved 3.5 to 4.2 ns after the falling edge at ff, 1.62 V, 85 C, and 5.0 to
   6.2 ns at ss, 1.62 V, -40 C and at ss, 1.62 V, 85 C. Outside the guides the step had grown
   to 0.4 to 0.5 ns by then.

Fix
   Three more guides put breakpoints 0.5 ns apart from 2.2 to 7.7 ns after each falling edge,
   from the start of the first tracking segment on, since only the tracking windows read the
   bits. In a copy with guides to 9.7 ns, every one of the 45 D moves between 100 and 130.6 us
   took steps of at most 0.23 ns, and the output changed only after rising edges. ngspice's step control can also find those moves itself with chgtol =
   1e-16, where the internal charges of the flops count: the largest step across a D move was
   then 0.18 ns, but the copy took 46 % more CPU time than the one with the guides.

Run
   `signoff sim signoff/si_dsm.toml top --corner ff --at vdd=1.62 --at temp=85`, a copy of its
   deck with `save all` from 128.8 us, copies with the guides and with chgtol = 1e-16 that
   write clk, y, D and the flop's nodes from 100 us, and copies at the ss corners that write
   clk, y and D from 26 to 40 us.
