Integrator bench: headroom replicas wired to the block's ports
===============================================================

Symptom
   The first version of the integrator bench with headroom replicas read 27.9 % transfer error
   on the drawn block at tt, with the tails 73 to 89 mV inside triode, against 0.41 % in the
   same deck without the replicas.

Cause
   The replicas took the internal nets of si_integrator1 through unity buffers, but their drain
   and source terminals on the ports (fb1p, fb1n, v1p, v1n) and on vdd were wired straight to
   the bench nets. The T_P replicas then fed current into the drain nodes as a third source,
   and the output-source replicas into the outputs.

Fix
   Every replica terminal goes through a buffer, supply and ports included, and only vss is
   shared. The deck then read 0.409 % again. tests/test_replicas.py checks each replica's nets
   and size against the schematic netlist, so a replica wired to a bench net, or one left at an
   old size, fails the tests.

Run
   `signoff sim signoff/si_dsm.toml integrator --corner tt`, and a plain copy of its run folder
   with the replicas taken out.
