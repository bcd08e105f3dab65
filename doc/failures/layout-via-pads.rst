Layout: via pads too wide for the stub pitch
============================================

Symptom
   The first build of the drawn integrator had 1,505 errors in Magic's rules, nearly all
   metal1, metal2 and metal3 spacing between neighbouring terminal stubs.

Cause
   Each via had its metals grown by 0.09 um on every side, so a via1 pad was 0.44 um wide,
   while the stubs of a unit and of its neighbour stand 0.55 um apart. Two pads then left
   0.11 um of metal1 or metal2 between them, under the 0.14 um rule.

Fix
   The pads grow only where an enclosure rule needs more than the via type gives: the lower
   metal of via1 and via2 along y, where the stubs and stripes run, and a few nanometres
   around via2 and via3 for metal3 and metal4. The build then had one error left, the
   resistor head too close to its tap ring.

Run
   Magic DRC of the layout script's output, before and after the change.
