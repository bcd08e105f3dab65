Top bench: typical tracking error depends on the truncation tolerance
=====================================================================

Symptom
   With the final cells, the top bench at tt read 0.09 %FS under ngspice's default truncation
   tolerance and 3.07 %FS with trtol = 3 (estimates +0.369 and -0.379 FS for inputs of +0.4 and
   -0.4 FS). ss read 7.18 %FS and ff 5.42 %FS with trtol = 3, within their 15 %FS row.

Cause
   Not found yet. The integrator bench, run under the default tolerance, shows at most 0.38 %
   transfer error at tt, so a 6 % gain loss is not expected from the first integrator. The
   candidates still to be checked are the comparator's decision timing against p2d, which
   decides the DAC level that each clock really steers, and the sampling of the state from the
   B-pair currents.

Fix
   None yet. The row stands in signoff/pending with the figure of the CI run.

Run
   The CI run of this landing (top at tt, ss and ff with trtol = 3), and a signoff sim of top at
   tt with the same cells under the default tolerance.
