Comparator characterisation: decisions against the input at ss
===============================================================

Symptom
   In the CI run on d5db140, model_sndr and model_dc stopped at ss with "the comparator decided
   -1 at 0.0115 uA and +1 at -0.0509 uA". The block characterisation takes the comparator's
   offset from a bracket of decisions and stops when the decisions do not sort by the input.

Cause
   The comparator deck drives the comparator through si_integrator2 in reset. In its fine sweep
   the decision followed the previous one for inputs within about 60 nA of the offset, which
   is a history of the comparator and its driver and not a static offset. It appeared when the
   level shifters T_L of si_integrator2 went from one finger to four, which raises X by about
   23 mV. With one finger, two fingers and four, copies of the fine deck with only
   si_integrator2 changed gave a sorted bracket, an inversion of 34 nA and one of 63 nA. The
   replica branch of four units made no difference. Doubling the output sources of
   si_integrator2 had given the same message earlier (note on the second output headroom).

Fix
   si_integrator2 keeps one T_L finger a pair and si_integrator1 four, the only place where the
   two cores differ. si_integrator1 needs the higher X for its tails on the drawn block, and
   si_integrator2, which drives the comparator, is not drawn. model_sndr then read 60.02, 61.26
   and 58.69 dB at tt, ss and ff. Why the comparator keeps a memory of about 60 nA with the
   higher X is not traced. In the loop it sits behind the second integrator and is shaped
   away, but the characterisation cannot describe it.

Run
   Plain ngspice copies of the fine comparator deck of the CI run's ss characterisation with
   si_integrator2 swapped, and `signoff sim signoff/si_dsm.toml model_sndr --corner ss,tt,ff`.
