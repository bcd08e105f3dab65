Layout: integrator bench void on the extracted block
====================================================

Symptom
   The integrator bench on the extracted first integrator printed a transfer error of 0.838 %
   at tt, but the run was void with 360 errors of the form "no such vector as headroom_xmpp".

Cause
   The bench saves and measures Vds less Vdsat of named schematic devices. The extracted
   netlist numbers its devices afresh, so those vectors do not exist.

Fix
   ``make layout`` writes a copy of the bench without the headroom probes and the lines that
   use them, and the layout's configuration runs that copy. The transfer measurement is
   unchanged, and the same run then gave 0.838 % at tt again. The headroom figures of the
   drawn block are not measured.

Run
   signoff sim of the integrator bench on the layout configuration at tt, twice.
