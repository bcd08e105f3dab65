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
rows. The four memory gates and the filtered bias line ibf take the lowest tracks of each
channel, and each of their tracks and spines has a vss track or spine on both sides. The capacitors' top plates drop on metal4 straps to their tracks in the top channel, and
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
     - grounded-gate sinks with their reference diode, cascodes, the CMFB sinks
   * - 5
     - substrate
     - bias branch, reset and CMFB switches with dummies between them
   * - 6
     - n-well
     - drain-node sources T_P of both legs
   * - 7
     - n-well
     - grounded-gate transistors T_G, 16 fingers a leg, and the pseudo-load T_G replica
   * - 8
     - n-well
     - output sources and pseudo-load sources
   * - 9
     - n-well
     - sampling switches and their dummies, input and pseudo-load switches
   * - 10
     - n-well
     - bias replicas, level-shifter sources, PMOS halves of the switches
   * - top
     - metal3 and MIM
     - the four memory capacitors

Matching
--------

- The memory transistors of pairs A and B and the output copy share one row, in two groups of
  five fingers, A B C B A on the P leg then A B C B A on the N leg, so each device's centroid
  lies at the middle of its group. A dummy closes each end of the row.
- The reference diode of the grounded-gate sinks sits among the P leg's four sink fingers, at
  the same length.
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
     - 71,921 um2 (245 um by 294 um)
   * - Wiring capacitance, C only
     - 4,939 fF in all. No coupling into a memory gate from a signal net exceeds 1.9 fF
   * - Planted fault (via to the bottom-plate sheet left out)
     - caught by LVS

The integrator bench on the extracted block, driven and loaded by the schematics of
clock_phases, bias_ref, current_dac, si_integrator2 and the comparator, gives the figures below
with no mismatch samples. They come from the CI run on 782b560, and the schematic column from
the same bench deck at tt on the schematic netlist, run by hand.

.. list-table::
   :header-rows: 1

   * - Figure
     - Extracted, tt
     - Extracted, ss
     - Extracted, ff
     - Schematic, tt
     - Limit
   * - Transfer error
     - 0.387 %
     - 0.741 %
     - 0.413 %
     - 0.160 %
     - at most 1 %
   * - State loss
     - 0.104 %
     - 0.138 %
     - 0.133 %
     -
     -
   * - Input offset
     - -0.029 %
     - -0.075 %
     - -0.053 %
     - 0.007 %
     -

The first drawing read 0.876 % at tt. Its memory gates picked up a few fF from the amplifier
outputs and from each other, which the failure note "Layout: memory gates coupled to the
amplifier outputs" traces and mends. The drawing of the first core read 0.548, 0.773 and
0.546 % at tt, ss and ff.

Filtered bias line
------------------

ibf feeds every tail, sink and bias branch, so a supply step coupled onto it reaches every
current at once. It is routed as a shielded net. Its extracted coupling to nets other than vss,
from the netlist that ``signoff run signoff/si_integrator1.toml`` extracts:

.. list-table::
   :header-rows: 1

   * - Net
     - First core (CI run on 3a34605)
     - Reworked core
   * - ib
     - 15.7 fF
     - 2.3 fF
   * - la
     - 9.1 fF
     - 0.1 fF
   * - sn, sp
     - 6.1 fF, 4.9 fF
     - under 0.1 fF
   * - xa, xb, xc
     - 5.9, 5.9, 3.5 fF
     - 6.1, 6.1, 3.1 fF
   * - gga_out_p, gga_out_n
     - 4.9 fF, 1.3 fF
     - 0.06 fF, 0.06 fF
   * - rs, gs
     - 0.9 fF, 3.9 fF
     - 3.7 fF, 3.7 fF
   * - all other nets
     - 70.2 fF
     - 30.6 fF

What remains on xa, xb, xc, rs and gs is the gate-to-drain overlap of the tails and bias sinks
themselves, which the shield cannot reach. The figures are from the CI run on d5db140, whose
layout the later commits keep.

Open items
----------

- The spines take about 50 um at the left of the rows, and the capacitor row and the filter
  resistor set the width, so a third of the area is empty. Spines only for nets that span rows
  far apart, and the PMOS rows beside the capacitors, would shrink it.
- The integrator bench reads the margins of the drawn block from replicas of its devices
  outside it, because the extracted netlist numbers the devices afresh. A replica copies its
  device's finger size by hand; tests/test_replicas.py compares every replica with the
  schematic netlist, size and nets.
