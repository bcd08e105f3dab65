Current DAC: pseudo load above the virtual ground
=================================================

Symptom
   While p2d is low the DAC sinks its current from the pseudo node, which sits about 0.1 V below
   vdd (1.70 V at tt). When p2d rises, the cascode drain and the steering nodes move to the
   integrator's virtual ground (1.48 V on fb1p at tt), and the charge of those nodes goes into the
   integrator as it samples. The steering node cd dropped by 0.22 V within 10 ns of p2d rising
   and stayed there for the rest of the phase.

Cause
   MPE is a triode PMOS on the DAC's own diode gate, so the pseudo node follows vdd at a fixed
   0.1 V, while the virtual ground is set by the integrator's vgg diode and GGA input device,
   0.32 V below vdd.

Attempt
   We tried to hold the pseudo node at the virtual ground with copies of the two devices that set
   it in the integrator.

   ======  ==========================  ==============================================
   Device  Size                        Role
   ======  ==========================  ==============================================
   MNA     nfet_01v8_lvt 1.5/8, three  4.9 uA from ib into MPA
   MPA     pfet_01v8_lvt 1.125/2       diode at the density of the vgg diode (pg)
   MPF     pfet_01v8_lvt 15/1, nf 3    follower at the density of the GGA input device
   MPE     unchanged, 20/2             current into the pseudo node
   ======  ==========================  ==============================================

   An operating point with the DAC steered to the pseudo load and its outputs at vdd - 0.323 V
   gave the following.

   ======  ======  ======  =======  =======  ==========
   Corner  pseudo  cd      MPE      MPF      pg
   ======  ======  ======  =======  =======  ==========
   tt      1.338   1.243   8.5 uA   2.0 uA   0.773
   ss      1.259   0.085   7.4 uA   3.4 uA   0.471
   ff      1.472   1.410   9.1 uA   2.6 uA   1.071
   ======  ======  ======  =======  =======  ==========

   With only 0.32 V to 0.46 V across it, the standard-Vt MPE gives 7 to 9 uA instead of ten
   times the 1.625 uA of MBP. The follower then runs at a third of its design density, and the
   pseudo node sits 0.14 V below the virtual ground at tt. At ss the standard-Vt switches MQN and
   MQP barely conduct at that level, and the sink cascode is starved (cd at 85 mV). In the
   transient, MPL turns the source off while p2d is high, the follower pulls the pseudo node down
   to 1.16 V, and it recharges only slowly after p2d falls.

   On the supply_step bench at tt without mismatch this version read 0.395 %FS against 0.306 %FS
   with the old pseudo load, and the integrator bench at tt read 0.382 %.

Fix
   Not found yet, and the schematic keeps the old pseudo load. A working version needs a source
   that stays in saturation at 0.3 V (an LVT PMOS at the density of T_P, from its own diode),
   a source that stays on in both phases, and LVT switches to the pseudo node, which the
   follower now holds instead of leaving it to float.

Run
   Operating point of current_dac alone at tt, ss and ff with ib from a 3.25 uA source and both
   outputs at vdd - 0.323 V. Quiet run of the supply_step deck at tt with the pseudo node, pg,
   cd and fb1p written out. The supply_step bench at tt without mismatch and the integrator bench
   at tt.
