Layout: GDS top cell named after its path
=========================================

Symptom
   The first extraction refused the GDS: it held no cell si_integrator1, only a cell named
   build/layout/si_integrator1.

Cause
   Magic's save with a path names the cell after the whole path, and the GDS takes that name.

Fix
   The script changes to the output folder and saves and writes the cell by its bare name.

Run
   signoff extract of the layout.
