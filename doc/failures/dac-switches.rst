Current DAC: steering switches and pseudo load at the slow corner
=================================================================

Symptom
   Three problems showed in turn.

   - LVT steering switches leaked 0.3 uA from the pseudo load into outp and outn in power-down at
     ff, 1.98 V, 85 C.
   - Standard-Vt switches in their place cut off the sink below outn = 1.35 V at ss, -40 C,
     1.62 V, only 20 mV under the node's normal level.
   - With a pseudo load gated off in power-down, the pseudo node fell to 0.88 V at ss during every
     p2d low phase. The sink cascode left saturation, and the reference bench did not see it,
     because the sink recovered before the end of the next p2d phase.

Cause
   The switches pass nodes near vdd - 0.25 V with their gates at 0 V. A pfet_01v8 there has
   |Vth| of about 1.1 V at ss, -40 C, so it barely conducts. An LVT PMOS conducts well but leaks at
   Vgs = 0, which is its state in power-down when the pseudo load holds its source at vdd. In the
   third case the pseudo load was a switch (MPL) in series with a PMOS on the DAC's own diode gate
   (MPE). At ss that PMOS runs near weak inversion, and the 30 mV drop of a 2 um switch above it
   cut its current below 5.5 uA.

Fix
   The four switches that carry the sink current to outp and outn are LVT. In operation they are
   held off by about 0.25 V of reverse Vgs. The two switches to the pseudo load are standard Vt,
   so the floating pseudo node cannot leak into sn and sp while p2d is high. MPL is 4 um wide, and
   MPE is ten times MBP, so MPE stays in triode at 6.5 uA and turns off in power-down when ib is
   zero. The pseudo node now sits 0.08 to 0.12 V below vdd at tt, ss, ff and both crossings, and
   the sink drain stays above 1.4 V there. Power-down current of bias_ref with two DACs is 13 nA
   at ff, 1.98 V, 85 C, and the output that is not steered sees 0.2 nA while p2d is high.

Run
   Scratch DC sweep of outn with the DAC steered to it, transient runs of the DAC with 2.45 MHz
   steering phases at tt, ss, ff, ff at 1.62 V and ss at 1.98 V, with the pseudo node and the sink
   drain printed during p2d low, and the scratch power-down bench at ff.
