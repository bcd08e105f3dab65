Crossing runs
=============

CI runs every bench at three corners, tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and
capacitors high) and ff (1.98 V, 85 C, resistors and capacitors low). Each of these moves process,
supply, temperature and passives together, so a block can meet its rows there and still fail where
the ranges are combined the other way. Before the corners count as closed, we run the shortest
bench of each block once at those crossings, outside CI.

Corners
-------

The crossing corners are added to the sign-off configuration by crossings/si_dsm.toml, which
includes the project's configuration unchanged and adds only corners. It lives outside signoff/
so that CI does not run it, and its own name (si_dsm_crossings) keeps its run folders apart from
those of the project's configuration. No limit is changed.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
     - What it crosses
   * - ss_hot
     - ss
     - 1.62
     - 85
     - high
     - slow devices, hot, low supply
   * - ss_cold_high
     - ss
     - 1.98
     - -40
     - high
     - slow and cold at the high supply
   * - ff_low
     - ff
     - 1.62
     - 85
     - low
     - fast and hot at the low supply, the headroom case of the integrator
   * - ff_cold_high
     - ff
     - 1.98
     - -40
     - low
     - fast devices, cold, high supply
   * - ss_res_low
     - ss
     - 1.62
     - -40
     - low
     - passives against slow devices
   * - ff_res_high
     - ff
     - 1.98
     - 85
     - high
     - passives against fast devices
   * - tt_res_low
     - tt
     - 1.8
     - 27
     - low
     - passives alone, low
   * - tt_res_high
     - tt
     - 1.8
     - 27
     - high
     - passives alone, high

Running
-------

``make crossings`` runs top at ff_low and ss_cold_high, and then the benches reference, loops
and integrator at each crossing, one ``signoff sim crossings/si_dsm.toml BENCH --corner NAME
-j 1`` per case and two at a time, each with its own run folder under build/crossings/runs.
Every printed line goes to build/crossings/results.txt, followed by one line for each row. The
target fails when a run gives no figure or stops with an error. A missed row does not stop it,
because signoff sim exits 1 on a miss as well, and the miss is read from the results.

supply_step is left out, because it runs 8 mismatch samples, and top runs at two crossings
only, because it takes about ten CPU minutes a corner. Before its tracking windows were cut to
64 clocks it took over 30, and it was left out. In the first run the 24 shorter runs took 19.7
CPU minutes in all, of which the integrator bench took 15.3 (91 to 166 s a run), the reference
bench 2.6 and the loops bench 1.8.

Results
-------

Every figure below comes from the schematics, with junction areas and estimated wire loads, from
one ``make crossings`` run. The results of that run are kept in crossings/results.txt. The cells
are those of this branch at the time of the run. The integrator schematic and the integrator and
loops benches are being changed, so the integrator and loops figures must be made again once that
change is in.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Row
     - Figure
     - Limit
     - Status
   * - ss_hot
     - reference
     - reference_startup
     - 0.548 us
     - at most 4 us
     - met
   * - ss_hot
     - loops
     - gga_phase_margin
     - 67.3 deg
     - at least 45 deg
     - met
   * - ss_hot
     - loops
     - cmfb_phase_margin
     - 90.0 deg
     - at least 45 deg (stretch 60)
     - met
   * - ss_hot
     - integrator
     - integrator_error
     - 0.700 %
     - at most 1 %
     - met
   * - ss_cold_high
     - reference
     - reference_startup
     - 0.370 us
     - at most 4 us
     - met
   * - ss_cold_high
     - loops
     - gga_phase_margin
     - 65.8 deg
     - at least 45 deg
     - met
   * - ss_cold_high
     - loops
     - cmfb_phase_margin
     - 93.7 deg
     - at least 45 deg (stretch 60)
     - met
   * - ss_cold_high
     - integrator
     - integrator_error
     - 0.565 %
     - at most 1 %
     - met
   * - ff_low
     - reference
     - reference_startup
     - 0.426 us
     - at most 4 us
     - met
   * - ff_low
     - loops
     - gga_phase_margin
     - 62.8 deg
     - at least 45 deg
     - met
   * - ff_low
     - loops
     - cmfb_phase_margin
     - 85.4 deg
     - at least 45 deg (stretch 60)
     - met
   * - ff_low
     - integrator
     - integrator_error
     - 0.935 %
     - at most 1 %
     - met, 0.065 % to spare
   * - ff_cold_high
     - reference
     - reference_startup
     - 0.299 us
     - at most 4 us
     - met
   * - ff_cold_high
     - loops
     - gga_phase_margin
     - 62.3 deg
     - at least 45 deg
     - met
   * - ff_cold_high
     - loops
     - cmfb_phase_margin
     - 87.0 deg
     - at least 45 deg (stretch 60)
     - met
   * - ff_cold_high
     - integrator
     - integrator_error
     - 0.390 %
     - at most 1 %
     - met
   * - ss_res_low
     - reference
     - reference_startup
     - 0.455 us
     - at most 4 us
     - met
   * - ss_res_low
     - loops
     - gga_phase_margin
     - 63.0 deg
     - at least 45 deg
     - met
   * - ss_res_low
     - loops
     - cmfb_phase_margin
     - 90.3 deg
     - at least 45 deg (stretch 60)
     - met
   * - ss_res_low
     - integrator
     - integrator_error
     - 0.559 %
     - at most 1 %
     - met
   * - ff_res_high
     - reference
     - reference_startup
     - 0.403 us
     - at most 4 us
     - met
   * - ff_res_high
     - loops
     - gga_phase_margin
     - 66.2 deg
     - at least 45 deg
     - met
   * - ff_res_high
     - loops
     - cmfb_phase_margin
     - 86.8 deg
     - at least 45 deg (stretch 60)
     - met
   * - ff_res_high
     - integrator
     - integrator_error
     - 0.551 %
     - at most 1 %
     - met
   * - tt_res_low
     - reference
     - reference_startup
     - 0.379 us
     - at most 4 us
     - met
   * - tt_res_low
     - loops
     - gga_phase_margin
     - 62.7 deg
     - at least 45 deg
     - met
   * - tt_res_low
     - loops
     - cmfb_phase_margin
     - 87.1 deg
     - at least 45 deg (stretch 60)
     - met
   * - tt_res_low
     - integrator
     - integrator_error
     - 0.334 %
     - at most 1 %
     - met
   * - tt_res_high
     - reference
     - reference_startup
     - 0.431 us
     - at most 4 us
     - met
   * - tt_res_high
     - loops
     - gga_phase_margin
     - 66.8 deg
     - at least 45 deg
     - met
   * - tt_res_high
     - loops
     - cmfb_phase_margin
     - 88.7 deg
     - at least 45 deg (stretch 60)
     - met
   * - tt_res_high
     - integrator
     - integrator_error
     - 0.499 %
     - at most 1 %
     - met

Every run gave its figures and every row was met, the stretch row of the common-mode loop
included. No block stopped working at a crossing, and nothing was mended. For comparison, the
same benches at tt in this branch gave 0.404 us, 64.8 deg, 88.0 deg and 0.377 %.

Bias and DAC level
------------------

The reference bench also prints the reference current against its typical value and the DAC
level. They show how far the crossings move the currents that the loop scales by.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Current against typical
     - DAC level (uA)
     - Reference supply (uA)
   * - ss_hot
     - 1.023
     - 6.65
     - 31.6
   * - ss_cold_high
     - 0.844
     - 5.50
     - 26.1
   * - ff_low
     - 1.154
     - 7.50
     - 35.7
   * - ff_cold_high
     - 0.955
     - 6.22
     - 29.6
   * - ss_res_low
     - 1.040
     - 6.77
     - 32.1
   * - ff_res_high
     - 0.940
     - 6.12
     - 29.2
   * - tt_res_low
     - 1.114
     - 7.25
     - 34.5
   * - tt_res_high
     - 0.904
     - 5.89
     - 28.0

The current spans 0.844 to 1.154 times typical, inside the 0.78 to 1.23 that the weak-inversion
beta multiplier on res_generic_nd was chosen for. The resistor corner alone moves it by about
plus and minus 10 %, and the rest comes with temperature and supply.

Integrator headroom
-------------------

The integrator bench prints the least Vds minus Vdsat of each main device of the first
integrator. The grounded-gate devices T_G are the ones that move with the crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - T_G (mV)
     - Tails (mV)
     - Output sources (mV)
     - Transfer error (%)
   * - ss_hot
     - 165
     - 99
     - 102
     - 0.700
   * - ss_cold_high
     - 759
     - 87
     - 94
     - 0.565
   * - ff_low
     - 99
     - 137
     - 81
     - 0.935
   * - ff_cold_high
     - 709
     - 119
     - 80
     - 0.390
   * - ss_res_low
     - 321
     - 89
     - 99
     - 0.559
   * - ff_res_high
     - 557
     - 133
     - 78
     - 0.551
   * - tt_res_low
     - 377
     - 119
     - 94
     - 0.334
   * - tt_res_high
     - 461
     - 114
     - 87
     - 0.499

The crossing ff_low is the binding case of the integrator, as the headroom analysis predicts. The
low supply pulls the drain nodes down while the memory gates, one Vgs above the level-shifted
node, do not follow, and at ff and 85 C the bias current is 15 % above typical. T_G keeps 99 mV
there (110 mV when the headroom was last moved), and the transfer error is 0.935 % against the
1 % limit. The second worst is ss_hot at 0.700 %, the other crossing at 1.62 V and 85 C. Both have
the low supply and the hot end in common, so the integrator's error follows the supply and the
temperature more than the process. The least margin of any device is 78 mV, on the output
common-mode sources at ff_res_high, still above the 50 mV that every node keeps.

This case meets its row, but with less margin than any of the three CI corners, and it is a
single run with no mismatch. It should stay in view whenever the integrator changes, and we
suggest that the integrator bench at ff_low, and the mismatch spread there, be added to what
CI or the pending list covers.

What was not run
----------------

- supply_step at the crossings, and top at the six crossings other than ff_low and
  ss_cold_high, for the CPU time given above.
- The comparator, which has no bench of its own and is simulated only in top.
- The wake-up sequencer, whose flip-flops are simulated only in top.
- clock_phases and current_dac on their own. Both are in the integrator bench, and current_dac
  is also in the reference bench.
- Mismatch samples at any crossing.

Rerun on the changed integrator
-------------------------------

We ran `make crossings` again after the integrator change (held CMFB gate, CMFB pair of 3/4,
real loads in the benches). crossings/results.txt held the lines of that run. Every case is
still met except the integrator at ff_low, which now reads 1.069 % against the 1 % row. This case
stands in the pending list of the sign-off configuration and is not mended yet. The tables above
are from the run before the change.

Rerun on the extracted block
----------------------------

Once si_integrator1 was judged extracted, we ran ``make crossings`` once more. The integrator
and loops benches then simulate the drawn first integrator, extracted with its wiring
capacitance, and the other blocks from their schematics. The 24 runs took 20.2 CPU minutes, two at
a time beside up to six other ngspice runs. crossings/results.txt held the lines of this run,
and the table below is taken from it. The tables further up are from the first run on the
schematic and are kept for the headroom figures.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Row
     - Figure
     - Limit
     - Status
   * - ss_hot
     - reference
     - reference_startup
     - 0.548 us
     - at most 4 us
     - met
   * - ss_hot
     - loops
     - gga_phase_margin
     - 66.5 deg
     - at least 45 deg
     - met
   * - ss_hot
     - loops
     - cmfb_phase_margin
     - 87.6 deg
     - at least 45 deg
     - met
   * - ss_hot
     - integrator
     - integrator_error
     - 0.851 %
     - at most 1 %
     - met
   * - ss_cold_high
     - reference
     - reference_startup
     - 0.370 us
     - at most 4 us
     - met
   * - ss_cold_high
     - loops
     - gga_phase_margin
     - 64.0 deg
     - at least 45 deg
     - met
   * - ss_cold_high
     - loops
     - cmfb_phase_margin
     - 94.2 deg
     - at least 45 deg
     - met
   * - ss_cold_high
     - integrator
     - integrator_error
     - 0.590 %
     - at most 1 %
     - met
   * - ff_low
     - reference
     - reference_startup
     - 0.426 us
     - at most 4 us
     - met
   * - ff_low
     - loops
     - gga_phase_margin
     - 62.1 deg
     - at least 45 deg
     - met
   * - ff_low
     - loops
     - cmfb_phase_margin
     - 83.7 deg
     - at least 45 deg
     - met
   * - ff_low
     - integrator
     - integrator_error
     - 1.278 %
     - at most 1 %
     - missed
   * - ff_cold_high
     - reference
     - reference_startup
     - 0.299 us
     - at most 4 us
     - met
   * - ff_cold_high
     - loops
     - gga_phase_margin
     - 61.5 deg
     - at least 45 deg
     - met
   * - ff_cold_high
     - loops
     - cmfb_phase_margin
     - 85.2 deg
     - at least 45 deg
     - met
   * - ff_cold_high
     - integrator
     - integrator_error
     - 0.573 %
     - at most 1 %
     - met
   * - ss_res_low
     - reference
     - reference_startup
     - 0.455 us
     - at most 4 us
     - met
   * - ss_res_low
     - loops
     - gga_phase_margin
     - 62.1 deg
     - at least 45 deg
     - met
   * - ss_res_low
     - loops
     - cmfb_phase_margin
     - 86.9 deg
     - at least 45 deg
     - met
   * - ss_res_low
     - integrator
     - integrator_error
     - 0.687 %
     - at most 1 %
     - met
   * - ff_res_high
     - reference
     - reference_startup
     - 0.403 us
     - at most 4 us
     - met
   * - ff_res_high
     - loops
     - gga_phase_margin
     - 65.4 deg
     - at least 45 deg
     - met
   * - ff_res_high
     - loops
     - cmfb_phase_margin
     - 85.2 deg
     - at least 45 deg
     - met
   * - ff_res_high
     - integrator
     - integrator_error
     - 0.730 %
     - at most 1 %
     - met
   * - tt_res_low
     - reference
     - reference_startup
     - 0.379 us
     - at most 4 us
     - met
   * - tt_res_low
     - loops
     - gga_phase_margin
     - 61.8 deg
     - at least 45 deg
     - met
   * - tt_res_low
     - loops
     - cmfb_phase_margin
     - 85.1 deg
     - at least 45 deg
     - met
   * - tt_res_low
     - integrator
     - integrator_error
     - 0.545 %
     - at most 1 %
     - met
   * - tt_res_high
     - reference
     - reference_startup
     - 0.431 us
     - at most 4 us
     - met
   * - tt_res_high
     - loops
     - gga_phase_margin
     - 66.0 deg
     - at least 45 deg
     - met
   * - tt_res_high
     - loops
     - cmfb_phase_margin
     - 87.0 deg
     - at least 45 deg
     - met
   * - tt_res_high
     - integrator
     - integrator_error
     - 0.658 %
     - at most 1 %
     - met

Every run gave its figures. Every row is met except integrator_error at ff_low, 1.278 % against
1 %, which stands in the pending list. The next worst integrator case is ss_hot at 0.851 %, the
other crossing at 1.62 V and 85 C. The common-mode stretch row of 60 degrees is met at every
crossing.

Rerun on the reworked core
--------------------------

After the integrator core was reworked for noise and headroom, we ran ``make crossings`` again
on the drawn block. crossings/results.txt now holds the lines of that run, and the table below
is taken from it and from the run folders. The tables further up are from the earlier runs. The
integrator bench now also prints the margins of the drawn block, from replicas of its devices
outside the block.

.. list-table::
   :header-rows: 1

   * - Crossing
     - integrator_error
     - T_G margin
     - Least margin, si_integrator1
     - gga_phase_margin
     - cmfb_phase_margin
     - reference_startup
   * - ss_hot
     - 0.644 %
     - 99 mV
     - 58 mV (replica sink)
     - 69.2 deg
     - 87.1 deg
     - 0.548 us
   * - ss_cold_high
     - 0.572 %
     - 733 mV
     - 62 mV (pseudo-load source)
     - 68.0 deg
     - 89.5 deg
     - 0.370 us
   * - ff_low
     - 0.452 %
     - 75 mV
     - 68 mV (replica sink)
     - 64.5 deg
     - 84.9 deg
     - 0.426 us
   * - ff_cold_high
     - 0.350 %
     - 725 mV
     - 72 mV (pseudo-load source)
     - 63.5 deg
     - 86.8 deg
     - 0.299 us
   * - ss_res_low
     - 0.379 %
     - 292 mV
     - 66 mV (pseudo-load source)
     - 65.1 deg
     - 84.2 deg
     - 0.455 us
   * - ff_res_high
     - 0.492 %
     - 551 mV
     - 79 mV (replica sink)
     - 67.7 deg
     - 87.7 deg
     - 0.403 us
   * - tt_res_low
     - 0.322 %
     - 352 mV
     - 71 mV (replica sink)
     - 64.6 deg
     - 86.0 deg
     - 0.379 us
   * - tt_res_high
     - 0.476 %
     - 444 mV
     - 76 mV (replica sink)
     - 68.0 deg
     - 87.8 deg
     - 0.431 us

Every run gave its figures and every row is met. The worst integrator case is ss_hot at
0.644 %, and ff_low, the binding case of the first core at 1.278 %, reads 0.452 %. T_G keeps
75 mV at ff_low. The output sources of si_integrator2, which the comparator loads, are not
in the table: they keep less than 50 mV at several crossings and stand in the pending list.
Top met every row that holds at ff_low and ss_cold_high, with no disagreeing clock, and read
5.337 and 7.514 %FS of tracking error there.

Top at two crossings
--------------------

A top run at ff_low recorded one bit in 400 that was not the decision that the first DAC
steered, because the bitstream flop's input moved after the step guides had ended (note on the
bitstream flop's late input). With the tracking windows cut to 64 clocks and the guides
carried on through the comparator's decision, ``make crossings`` now runs top at ff_low and at
ss_cold_high, the crossing that is slow and cold at the high supply. The table below is from
that run, on the first core, in which the shorter benches gave the same figures as in the run
above. Top simulates si_integrator1 extracted, like the integrator and loops benches.
Top took 8.4 and 9.8 CPU minutes with one other run beside it. On the reworked core it took
8.3 and 10.3 CPU minutes, with up to six other runs beside it (previous section).

.. list-table::
   :header-rows: 1

   * - Row
     - ff_low
     - ss_cold_high
     - Limit
   * - bit_steering
     - 0 clocks
     - 0 clocks
     - 0
   * - decision_complementary
     - 0 clocks
     - 0 clocks
     - 0
   * - dc_tracking
     - 5.757 %FS
     - 6.941 %FS
     - at most 15 %FS
   * - wakeup
     - 17.76 us
     - 17.76 us
     - at most 20 us
   * - powerdown_current
     - 0.484 uA
     - 0.088 uA
     - at most 1 uA at ff
   * - supply_current
     - 0.565 mA
     - 0.395 mA
     - at most 0.8 mA at tt

signoff sim also judges dc_tracking_typical, powerdown_current and supply_current at the
crossings, and prints the first as missed, but these rows hold at tt or ff alone. The tracking error at the crossings comes, as
at ss and ff, mostly from the DAC's full-scale current, which follows the untrimmed reference.
