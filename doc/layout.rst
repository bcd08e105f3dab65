First integrator layout
=======================

The first integrator, si_integrator1, is drawn by a Magic Tcl script, layout/si_integrator1.tcl,
which ``make layout`` runs into build/layout. The script uses the kit's Magic technology and
paints the kit's device layers itself, with no generator library and no router. The same target
writes the netlist that the layout is matched against (the schematic with its estimated wire
loads dropped) and a copy of the integrator bench for the extracted block.

.. image:: plots/si_integrator1_layout.png
   :width: 60%

The plot is made by ``$PYTHON_EXE layout/plot_layout.py build/layout/si_integrator1.gds
doc/plots/si_integrator1_layout.png``.

Drawing
-------

Two tables at the top of the script hold the design. The device table gives each device its
type, finger width, length, number of fingers and its drain, gate and source nets. The row table
gives each row's well and the order of its fingers from the left. Every finger is one unit on
its own diffusion, with a gate contact above it and a metal2 stub rising from each terminal.
Adding a device is one line in the device table and its name in a row. The script stops if a
device has more or fewer fingers placed than its table entry asks for.

Each row sits in a tap ring: a substrate ring on vss around the NMOS rows, and an n-well with an
n-tap ring on vdd around the PMOS rows. Above each row runs a channel with one metal3 track for
each net of that row, and every stub lands on its own net's track with a via2. A net that
reaches more than one channel, and vss, join their tracks on a metal4 spine at the left of the
rows. The four memory gates take the lowest tracks of each channel, and each of their tracks and
spines has a vss track or spine on both sides. The capacitors' top plates drop on metal4 straps to their tracks in the top channel, and
their bottom plates are one metal3 sheet tied to the vss spine.

The bias filter resistor is six segments of 185 um in series, each with its own two heads, so
the extracted netlist has the six devices of the schematic. They lie in one stack at a pitch of
0.72 um and are joined head to head on alternate sides. That pitch leaves 0.21 um between the
local-interconnect heads of neighbouring segments, against a rule of 0.17 um, so the stack is
about 4 um high. Both free heads, ib and ibf, are on the left, with their vias set apart along
the head.

Floorplan
---------

From the bottom up:

.. list-table::
   :header-rows: 1

   * - Row
     - Well
     - Contents
   * - 0
     - substrate
     - bias filter resistor, six res_high_po segments RF1 to RF6 of 185 um, stacked and
       joined head to head
   * - 1
     - substrate
     - filter capacitor MFC, eight devices of W/L 20/20
   * - 2
     - substrate
     - tails T_2J of pairs A and B and the copy tail, with the level-shifter sinks
   * - 3
     - substrate
     - memory pairs A and B and the output copy, with the level shifters
   * - 4
     - substrate
     - grounded-gate sinks and cascodes, the CMFB sinks
   * - 5
     - substrate
     - bias branch, reset and CMFB switches with dummies between them
   * - 6
     - n-well
     - drain-node sources T_P of both legs
   * - 7
     - n-well
     - grounded-gate transistors T_G, output sources, pseudo load
   * - 8
     - n-well
     - sampling switches and their dummies, input and pseudo-load switches
   * - 9
     - n-well
     - bias replicas, level-shifter sources, PMOS halves of the switches
   * - top
     - metal3 and MIM
     - the four memory capacitors

Matching
--------

- The memory transistors of pairs A and B and the output copy share one row, in two groups of
  ten fingers, A B C B A on the P leg then A B C B A on the N leg, so each device's centroid
  lies at the middle of its group. A dummy closes each end of the row.
- The tails follow the same pattern, A B C B A six times, which is symmetric about the row's
  centre, so the two 12-finger tails and the 6-finger copy tail share one centroid, with a dummy
  at each end.
- The four memory capacitors lie in one row in the order CAP, CBP, CBN, CAN, so pair A and pair
  B each have their centroid at the centre of the row.
- The two amplifier halves are mirrored: in the T_P, T_G, sink and switch rows the N leg is the
  P leg reflected about the row's middle, with source and drain exchanged.
- In the sampling-switch row, alternate units are reflected, so that neighbouring switches face
  each other with the same net and no memory gate faces an amplifier output.

Results
-------

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC (KLayout deck and Magic's full rules)
     - no errors
   * - LVS (Magic and netgen)
     - match
   * - Area
     - 62,013 um2 (241 um by 257 um)
   * - Wiring capacitance, C only
     - 3,434 fF in all. No coupling into a memory gate from a signal net exceeds 3.3 fF
   * - Planted fault (via to the bottom-plate sheet left out)
     - caught by LVS

The integrator bench on the extracted block, driven and loaded by the schematics of
clock_phases, bias_ref, current_dac, si_integrator2 and the comparator, gives the figures below
with no mismatch samples. The extracted column is from ``signoff sim signoff/si_dsm.toml
integrator --corner tt,ss,ff``, where si_integrator1 has its layout. The schematic column is the
same bench at tt with ``--schematic``, which simulates the netlist that the layout is matched
against, without estimated wire loads. It was run with two MFC devices, before the change below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Extracted, tt
     - Extracted, ss
     - Extracted, ff
     - Schematic, tt
     - Limit
   * - Transfer error
     - 0.548 %
     - 0.773 %
     - 0.546 %
     - 0.365 %
     - at most 1 %
   * - State loss
     - 0.214 %
     - 0.266 %
     - 0.225 %
     - 0.136 %
     -
   * - Input offset
     - -0.021 %
     - -0.002 %
     - -0.057 %
     - 0.008 %
     -

The first drawing read 0.876 % at tt. Its memory gates picked up a few fF from the amplifier
outputs and from each other, which the failure note "Layout: memory gates coupled to the
amplifier outputs" traces and mends. With two MFC devices the mended drawing read 0.498, 0.657
and 0.458 %. The eight devices that the supply-step note asks for cost 0.05 to 0.12 % of that.
What remains at tt comes mostly from couplings of the gates to the drain nodes and the tail
nodes, which are the same on both legs.

Open items
----------

- The spines take about 50 um at the left of the rows, and the capacitor row and the filter
  resistor set the width, so a third of the area is empty. Spines only for nets that span rows
  far apart, and the PMOS rows beside the capacitors, would shrink it.
- The bench that judges the drawn block is the integrator bench less the headroom probes of
  si_integrator1, because those name schematic devices that the extracted netlist numbers
  afresh. ``make integrator-headroom`` prints them from the schematic.
