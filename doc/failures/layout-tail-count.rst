Layout: tail pattern with a finger too many
===========================================

Symptom
   The first run of the layout script stopped with "MTA has 13 units drawn against 12".

Cause
   The hand-written tail pattern for the common centroid had one repeat too many of each
   tail.

Fix
   The tail row is six repeats of A B C B A, which gives 12, 12 and 6 fingers and stays
   symmetric about the row's centre.

Run
   The layout script, whose finger count check caught it.
