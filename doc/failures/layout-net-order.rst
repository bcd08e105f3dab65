Layout: memory gates coupled to the amplifier outputs
=====================================================

Symptom
   On the extracted first integrator the transfer error at tt was 0.876 %, against 0.386 % on
   the schematic. The extra error was a gain error that followed each clock's step, and the
   input offset grew from 0.008 % to 0.154 %.

Cause
   Wiring coupling into the memory gates. With the extracted netlist in a plain-ngspice copy of
   the integrator bench, we removed groups of extracted capacitors and ran the bench again.

   ==========================================================  ==============
   Capacitors removed from the extracted block (tt)            Transfer error
   ==========================================================  ==============
   None                                                        0.876 %
   All                                                         0.370 %
   All couplings between two signal nets                       0.409 %
   Couplings from a memory gate to any signal net              0.380 %
   ==========================================================  ==============

   The first drawing ran tracks and spines in the order of their net names, so the four gates
   lay side by side and beside fbp, fbn and cmfb_gate (17.3 fF from fbp to gan, 27 to 33 fF
   between gates). Shielding them with vss (below) removed those, but the error stayed at
   0.73 % to 0.83 %. The same test on that drawing, by group of neighbour nets:

   ==========================================================  ==============
   Couplings removed from the memory gates (tt)                Transfer error
   ==========================================================  ==============
   None                                                        0.828 %
   To gga_out_p and gga_out_n                                  0.491 %
   To the clocks and rst                                       0.791 %
   To every net but those above                                0.771 %
   To fbp and fbn, to the other gates, or to xa, xb and xc     0.821 % to 0.826 %
   ==========================================================  ==============

   The grounded-gate amplifier output of a leg drives the gate of the pair that samples. Its
   switch row placed every unit the same way round, so the source of one switch (gga_out_p)
   faced the drain of the next (a memory gate) across the 0.27 um unit gap, on diffusion, metal1
   and the metal2 stubs. While one pair holds, the amplifier output moves to the other pair's
   gate voltage, and about 3.6 fF carries a share of that step onto the held gate. That is a
   leak from one pair into the other in proportion to the state. In the reset and CMFB switch
   rows, a reset switch of pair A faced one of pair B in the same way.

Fix
   - Each memory gate has a vss track on each side in every channel, and a vss spine on each
     side at the left. The gate tracks are the lowest of each channel, so their stubs are short.
   - The switch row reflects alternate units, so that neighbours face each other with the same
     net: gap, gga_out_p, gbp, gga_out_p, then a dummy on vdd before the CMFB dummy of pair B.
     The N leg is the P leg reflected.
   - Bulk-tied dummies sit between the CMFB switches and the reset switches of pairs A and B.
   - The filter capacitor MFC has a row of its own. Its 20 um height in the bias row had made
     the reset switches' stubs run side by side for 25 um.

   ==========================================  ======================  ==============
   Drawing                                     Largest gate coupling   Transfer error
   ==========================================  ======================  ==============
   Name order                                  32.7 fF (gbn to gbp)    0.876 %
   Gates shielded                              4.0 fF (gap to gbn)     0.730 %
   Shielded, MFC in its own row                3.6 fF (gap to gga)     0.828 %
   Switches reflected, dummies (adopted)       3.3 fF (gbp to fbp)     0.498 %
   ==========================================  ======================  ==============

   The adopted drawing reads 0.498, 0.657 and 0.458 % at tt, ss and ff, against 0.365,
   0.671 and 0.306 % on the schematic. With the filter capacitor MFC grown from two to eight
   devices for the supply step (integrator supply-step note), it reads 0.548, 0.773 and
   0.546 %. What it still loses at tt is mostly couplings from the
   gates to fbp, fbn and the tail nodes, which are the same on both legs.

Earlier attempt
   Before the cause was known, we tried a net order that set each memory gate between two of
   vdd, vbp, vcn, vgg and ibf. The unequal couplings fell to 7 fF or less, but the gates then
   coupled 11 to 15 fF each into the bias lines, and the transfer error rose to 0.947 %. Bias
   gates are high-impedance lines, so they are no shield for a switched node.

Run
   signoff sim signoff/si_dsm.toml integrator at tt, ss and ff with the extracted block, the
   other blocks from their schematics. The removal tests ran the deck and the extracted netlist
   of that run in plain ngspice at tt, each with one group of capacitors deleted from the
   si_integrator1 subcircuit. The coupling figures come from Magic's extraction with every
   capacitor kept, and the places from extractions of copies with metal2 erased in 20 um bands.
