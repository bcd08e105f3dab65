Bias reference: core current follows the supply
===============================================

Symptom
   The first core had a plain weak-inversion NMOS pair under a cascoded pfet_01v8 mirror. Its
   output moved from 6.39 uA to 6.60 uA as vdd went from 1.62 V to 1.98 V at tt, about 9% per volt.

Cause
   The drain of the wide NMOS (MN2) was the PMOS diode node, which sits a PMOS Vsg below vdd and
   so moves one for one with the supply. In weak inversion its output conductance shifts the
   effective threshold by about 6 mV per volt, against an I R of only 68 mV. Lengthening the pair
   from L = 1 um to L = 2 um did not help. An NMOS cascode did not fit either, because a long
   pfet_01v8 diode leaves the node at about 0.3 V at ss, -40 C, 1.62 V.

Fix
   The mirror and its cascodes are now pfet_01v8_lvt, which lifts the PMOS diode node to about
   0.76 V at ss, -40 C. LVT NMOS cascodes (MNC1 as a diode on MN1, MNC2 on MN2) hold both pair
   drains at the same voltage. The output now moves 0.3 to 0.4% from 1.62 V to 1.98 V at every
   corner. The LVT leakage this brings
   in power-down is 13 nA for bias_ref and two DACs at ff, 1.98 V, 85 C.

Run
   Scratch DC sweep of vdd from 1.6 V to 2.0 V at tt with the consumers' input diodes as loads,
   and the node voltages printed at both ends.
