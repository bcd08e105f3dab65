Layout: memory gates between bias nets
======================================

Symptom
   On the extracted first integrator the transfer error at tt is 0.876 %, against 0.386 % on
   the schematic. The extraction shows unequal coupling into the held memory gates, such as
   17.3 fF from fbp to gan against 0.8 fF from fbn to gap, because tracks and spines lie in
   the order of their net names.

Cause
   Not found. We tried a net order for tracks and spines that set each memory gate between
   two of vdd, vbp, vcn, vgg and ibf, with a free track where a gate met any other net. The
   unequal couplings fell to 7 fF or less, but the memory gates then coupled 11 to 15 fF each
   into vbp, vcn and vgg, and the drain nodes fbp and fbn grew from 170 and 174 fF to 199 and
   215 fF. The transfer error rose to 0.947 %, the input offset from 0.154 to 0.365 % and the
   state loss from 0.197 to 0.432 %.

Fix
   None yet. The name order stays. The bias gates are high-impedance lines shared by many
   devices, so they are no shield for a switched node, and the drain-node capacitance may
   matter more than the coupling into the gates. A next try would shield with vss or vdd
   only and keep the drain-node tracks short.

Run
   signoff sim of the integrator bench on the layout configuration (with the comparator added,
   see "Layout: integrator bench stops on the comparator") at tt, on the extracted block with
   each net order, the other blocks from their schematics.
