Layout: integrator bench stops on the comparator
================================================

Symptom
   The integrator bench on the extracted first integrator stopped at once with "unknown subckt:
   xcomparator ... comparator", and the row was not measured.

Cause
   The integrator bench now loads the second integrator with the real comparator. The
   modulator's configuration lists the comparator among its cells, but the layout's
   configuration does not, so its runs get no comparator subcircuit.

Fix
   The layout's configuration needs comparator in its library cells. Until it has it, we ran
   the bench through a scratch copy of that configuration, in the build folder, which differs
   only by that one entry.

Run
   signoff sim of the integrator bench on the layout configuration at tt, before and with the
   added cell.
