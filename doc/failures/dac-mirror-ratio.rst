Current DAC: sink 4% below twice its input
==========================================

Symptom
   With 3.23 uA on ib, the first DAC sank 6.19 uA where 6.46 uA was expected, 4.3% low at tt.

Cause
   The cascode bias held the sink drain at 0.26 V, at the edge of saturation, while the input
   diode sat at its own Vgs of 0.71 V. Raising the cascode bias to put the sink at 0.39 V left
   1.7% of error, from the Vds difference between diode and sink through the output conductance
   of the LVT devices.

Fix
   The input diode got its own cascode (MCD, half of MC, gate on vc), so MD and MS see the same
   Vds. The ratio is now 2.002 at tt, ss and ff. The cascode bias diode (MCB) was made longer to
   put vc near 1.0 V.

Run
   Scratch operating point of current_dac alone with an ideal 3.25 uA into ib and outn held at
   vdd - 0.25 V, at tt, ss and ff.
