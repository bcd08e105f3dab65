Integrator: mirror ratios off with multi-finger devices
=======================================================

Symptom
   Mirrors drawn as one device with nf fingers gave 3.7 to 3.9 uA a finger from a 3.25 uA
   diode unit, so the tails and the GGA sinks ran 12% to 20% high. An nfet_01v8_lvt of W/L 3/2
   also stopped the simulation (BSIM4 parameter check, Pclm negative in that bin).

Cause
   The kit models do not scale a multi-finger device exactly with nf against a one- or
   two-finger diode. The LVT devices are binned at a few widths a finger, and the 3 um bin at
   L = 2 is not usable.

Fix
   Every mirror is built from one unit device repeated with mult (NMOS W/L 3/2, PMOS W/L 7/2),
   and the memory and copy transistors are repeated W/L 5/2 fingers. Ratios now follow the unit
   count to within the Vds difference.

Run
   Scratch operating point of si_integrator1 at tt, device currents printed for every instance.
