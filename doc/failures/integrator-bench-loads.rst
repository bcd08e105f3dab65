Integrator and loops benches: ideal loads and an undefined start
================================================================

Symptom
   - The integrator bench reached its operating point at ss only by ngspice's transient
     fallback, after dynamic and true gmin stepping failed.
   - Both benches held the integrator outputs with ideal sources at vdd - 0.32 V, while the
     real comparator input moves from 1.36 V to 1.79 V over the corners and with the state.
     The loops bench fed the second integrator from a capacitor and 100 MOhm, and its DAC
     bias lines carried a diode stand-in beside the real DACs.
   - The bench's DAC data changed in the middle of p1, while the comparator decides 2.2 to
     2.8 ns after p1 falls.
   - The loops bench reused its measure names in every loop and phase, so a failed measure
     would have kept the value of an earlier loop.

Fix
   The integrator bench starts from zero with a 200 ns supply ramp (tran with uic), and the
   clock starts two periods later on the same grid. si_integrator1 feeds si_integrator2,
   which feeds the comparator, in both benches, and the DACs and comparator take their bias
   from bias_ref. The DAC data change 4 ns after the clk edge, which is 2.1 to 2.8 ns after
   p1 falls at tt, ss and ff, with 0.2 ns edges. Every measure carries its loop, phase or
   clock in its name, and a missing one stops the run.

Results
   The comparator input now reaches within 0.12 V of vdd at ff at full state, where the
   output sources of si_integrator2 went out of saturation (integrator-second-output-headroom).

Run
   Integrator and loops benches at tt, ss and ff.
