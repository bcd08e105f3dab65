si_dsm
======

si_dsm is a hard macro for SKY130 at 1.8 V: a fully differential, second-order switched-current
delta-sigma modulator that digitises the receive-strength current of a sub-GHz radio and other
auxiliary currents. It takes a differential input current of 6.5 uA full scale at tt through a
real source impedance, runs from a 2.45 MHz clock at an oversampling ratio of 128 for a 9.6 kHz
band, and gives a 1-bit stream with a ready flag. A power-down pin stops it and leaves only
leakage.

The loop has two delayed lossless integrators (a = 0.5, b = 1, c = 1) built from the low-voltage
SI memory cell of Tan and Eriksson ("A Low-Voltage Switched-Current Delta-Sigma Modulator",
Section III). Grounded-gate amplifiers hold each memory drain at a virtual ground, and a
level-shifting transistor sets the common-mode feedback gates one Vgs above the pair's source
node, so the tail needs only its saturation voltage.

Block diagram
-------------

```
            +----------------+  a v1   +----------------+  c v2   +------------+
 iinp/iinn->| si_integrator1 |-------->| si_integrator2 |-------->| comparator |--y--+
            +----------------+         +----------------+         +------------+     |
                    ^ fb1                      ^ fb2                                  |
             +-------------+            +-------------+                               |
             | current_dac |<-----y-----| current_dac |<------------------------------+
             +-------------+            +-------------+                               |
                                                                                      v
 clk, pd --> wake_sequencer --> clk_gated --> clock_phases --> p1 p2 p1d p2d    bitstream, ready
                            --> bias_en   --> bias_ref     --> bias lines
                            --> int_reset --> integrators, comparator
```

| Cell | View | Function |
|---|---|---|
| bias_ref | xschem | weak-inversion beta multiplier on res_generic_nd, start-up, power-down, mirrored bias lines |
| si_integrator1 | xschem, Magic | lossless SI integrator, output copy 0.5, drawn |
| si_integrator2 | xschem | same core, output copy 1 |
| current_dac | xschem | cascoded 1-bit DAC, +-6.5 uA differential, steered on p2d (two instances) |
| comparator | xschem | current quantizer with latch and retiming |
| clock_phases | xschem | non-overlapping p1 p2 and lagging, overlapping p1d p2d with bars |
| wake_sequencer | SystemVerilog, sky130_fd_sc_hd | clock gate, bias release, reset, 32-clock count, ready |
| si_dsm | SPICE | top level and its analog core si_dsm_core, top/si_dsm.spice |
| si_dsm_model | SystemVerilog, real numbers | model of the loop, parameters from block simulations |

Results
-------

Every bench that holds si_integrator1 simulates its extracted layout; the other blocks are
schematics with junction areas and estimated wire loads. The figures below come from the CI run
of `.ci/run` on commit 782b560 (CPU time, below), the first on the reworked integrator core.
"Pending" rows stand in signoff/pending with their reason.

| Row | Limit | Source | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| sndr | at least 56 dB | model | 60.02 | 61.26 | 58.69 | met |
| sndr_stretch | at least 62 dB | model | 60.02 | 61.26 | 58.69 | stretch, missed |
| model_agreement | at most 1 %FS | model, extracted | 0.038 | 0.385 | 0.167 | met |
| dc_tracking_typical | at most 2 %FS | extracted | 0.107 |  |  | met |
| dc_tracking | at most 15 %FS | extracted | 0.107 | 7.30 | 5.95 | met |
| bit_steering (own row) | 0 clocks | extracted | 0 | 0 | 0 | met |
| decision_complementary (own row) | 0 clocks | extracted | 0 | 0 | 0 | met |
| wakeup | at most 20 us | extracted | 17.76 | 17.76 | 17.76 | met |
| powerdown_current | at most 1 uA | extracted |  |  | 0.294, first 6 us after the supply ramp | met |
| supply_current | at most 0.8 mA | extracted | 0.465 |  |  | met |
| integrator_error | at most 1 % | extracted | 0.387 | 0.741 | 0.413 | met |
| supply_step (8 samples) | at most 0.5 %FS | extracted |  | 0.707 to 0.828 | 0.584 to 0.706 | pending, missed at ss and ff |
| gga_phase_margin | at least 45 deg | schematic | 66.3 | 68.3 | 64.2 | met |
| cmfb_phase_margin | at least 45 deg | schematic | 86.9 | 86.3 | 86.0 | met |
| reference_startup | at most 4 us | schematic | 0.404 | 0.507 | 0.352 | met |
| sequencer_bench | 0 failures | logic | 0 |  |  | met |
| sequencer_reset | 0 unknown outputs | logic | 0 |  |  | met |
| sequencer_route | 0 violations | logic | 0 |  |  | met |
| sequencer setup and hold slack, slow | at least 0 ns | logic | 19.06, 0.638 |  |  | met |
| sequencer setup and hold slack, fast | at least 0 ns | logic | 19.69, 0.154 |  |  | met |

"Extracted" means that si_integrator1 is its extracted layout in the bench. The sequencer's
figures sit in the tt column because the bench and reset test have no process corner and the
flow script times its own slow and fast Liberty corners. The power-down current keeps rising
after its 6 us window while internal nodes settle, so a long power-down draws more. All four
planted faults are caught in CI: the level shifter removed (integrator_error), the
capacitor-plate via left out (LVS of si_integrator1), a sequencer that counts 31 clocks
(sequencer_bench) and a memory capacitor left out, with which model_sndr read 48.3 to 49.0 dB.

The model (doc/model.rst) takes the first integrator's error in each sampling phase over
+-3.3 FS, the DAC currents, the comparator offset and an estimate of the sampled noise from
block simulations at the run's corner. The integrator core was reworked for noise and headroom
(note on the model SNDR): the extracted block's sampled noise is 22.9, 19.7 and 26.7 nA a
sampling event on phase A at tt, ss and ff, against 36, 30 and 44 nA on the first core, and
the SNDR row is met at every corner. The same rework moved the supply step the wrong way (note
on the integrator's supply step).

The bitstream is right on every clock. The top bench counts the clocks in its tracking windows
whose recorded bit differs from the decision that the first DAC steered, and those in which y
and yb were equal. Both counts are rows of the configuration and read zero at every corner and
at the two crossings where top runs. The tracking error at ss and ff is mostly the DAC's
full-scale current, which follows the untrimmed reference by -16 % and +16 %.

Because the extracted netlist names its devices afresh, the top bench reads the first
integrator's state from replicas of its held pair outside the macro, and takes the first DAC's
steered side from its switch gates, y and yb, with its current read on the saturated cascode.
The kit flip-flops need short time steps through both clock edges, and the bitstream flop also
through the comparator's decision after the falling edge (design review, rows 23, 24 and 26).
The tracking windows hold 64 clocks (note on top's time-step settings). `make crossings` also runs top at ff, 1.62 V, 85 C and at ss, 1.98 V,
-40 C, where no clock disagrees either.

The drawn first integrator passes DRC, LVS and extraction (71,900 um2, 4.9 pF of wiring) in
signoff/si_integrator1.toml, whose bench drives and loads it with the other blocks' schematics,
and signoff/si_dsm.toml gives it its layout. Its memory gates and the filtered bias line ibf are
shielded, and the switch row faces neighbours with the same net (doc/layout.rst). The
integrator bench prints the margin over Vdsat of every main device of the drawn block, from
replicas outside it. Over 8 mismatch samples at tt the drawn block reads 1.50 to 3.17 % transfer
error (`make integrator-offset`, outside CI), which stands in the pending list.

The crossing runs (`make crossings`, doc/crossings.rst) on the extracted block met every row,
integrator_error at 0.32 to 0.64 %, with at least 57.6 mV over Vdsat on every main device of
the drawn block. They ran on 782b560's si_integrator1 with four level-shifter fingers in
si_integrator2, which 782b560 took back to one.

![Top run at tt: first integrator state and bitstream mean](doc/plots/top_tracking_tt.png)

![Model spectrum at tt](doc/plots/model_spectrum_tt.png)

![Layout of si_integrator1](doc/plots/si_integrator1_layout.png)

`make plots` draws these and the other plots of the datasheet from the run folders of the last
`make check` (build/signoff/si_dsm/spec), with si_dsm/plots.py and si_dsm/model_plots.py. The
committed plots were drawn from the run folders of the CI run on 782b560
(`make plots SPEC=<clone>/build/signoff/si_dsm/spec`). The layout plot is drawn by
layout/plot_layout.py.

Set-up
------

The project needs `signoff`, the sign-off command of this workplace, with xschem, Yosys,
ngspice, Magic, netgen, Icarus Verilog, OpenROAD-flow-scripts under $FLOW_HOME (default
/opt/orfs/flow) and the SKY130 kit under $PDK_ROOT. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure stands in signoff/pending.

Two commands do the whole set-up on a fresh machine:

```
make top      # builds the netlists and the sequencer, then runs the top bench at tt
make check    # builds everything, runs the tests and the whole signoff run
```

`make check` is what CI runs (.ci/run). It prints signoff/pending after the verdict. Both
commands first install the Python packages that the project imports (numpy, scipy, matplotlib,
pytest) into a virtual environment in build/venv, which also sees the packages that the machine
already has, so a Debian python3 that refuses pip installs works as well. Where make, python3
or the venv module is missing, .ci/run installs them with apt first.

The make targets put build/venv/bin first on PATH, so the benches' `python3` commands use the
environment. A bench run by hand with `signoff sim` needs the same:

```
export PATH=$PWD/build/venv/bin:$PATH
signoff sim signoff/si_dsm.toml model_sndr --corner tt
```

CPU time
--------

`make check` prints the CPU time of every bench after the sign-off runs, from the analysis
time that each ngspice run writes to its log (`python3 -m si_dsm.cputime build/signoff/NAME/spec`).
It runs one bench on each core. The CI run of `.ci/run` on commit 2d26e9e, in a fresh clone with
an empty HOME on a machine with 8 cores and nothing else running, took 36.9 minutes of wall time
and 216.5 CPU minutes by /usr/bin/time, and its benches took the times below. Both are over the
30 minutes and 150 CPU minutes that CI may take, and the overrun stands in the pending list.

| Bench | Runs | CPU minutes | Longest run, minutes |
|---|---|---|---|
| supply_step | 16 (8 samples at ss and ff) | 89.3 | 6.4 |
| top | 3 | 47.0 | 16.1 |
| model_dc, with the block runs of both model benches | 3 | 37.9 | 13.7 |
| model_sndr | 3 | 1.1 | 0.4 |
| integrator (extracted si_integrator1) | 3 | 12.1 | 4.1 |
| integrator, signoff/si_integrator1.toml | 3 | 10.0 | 3.4 |
| logic_flow | 1 | 1.2 | 1.2 |
| loops | 3 | 0.7 | 0.3 |
| reference | 3 | 0.5 | 0.2 |
| logic_bench, logic_reset | 1 each | under 0.1 | |

The two model benches share their block runs at each corner (doc/model.rst), and the table
counts them with the bench that ran them first. The rest of the 216.5 minutes is the planted
faults (5.5 minutes of wall time, with the memory-capacitor fault's three model_sndr runs and
their block runs) and the builds. The circuits are those of the run on 782b560, which took
180.9 CPU minutes and 30.1 minutes of wall time with supply_step at 87.0, top at 31.7 and
model_dc at 25.9. We have not traced why a bench took 1.0 to 1.7 times as long here.
The CI run on 3a34605, on the first core, took 132.5 CPU minutes and 22.8 minutes of wall time.
The run on 2d26e9e ended in SIGNOFF PASS for si_integrator1 and SIGNOFF OPEN for si_dsm, where
everything that fails stands in the pending list.

Layout of the repository
------------------------

| Path | Contents |
|---|---|
| xschem/ | leaf cells, schematics and symbols |
| top/si_dsm.spice | top level and analog core |
| rtl/ | wake-up sequencer, its synthesis script, its bench and reset test (rtl/bench) |
| flow/ | OpenROAD flow script and constraints of the sequencer |
| model/ | real-number model of the loop and its benches |
| benches/ | ngspice decks run by signoff, and the model's block decks (benches/model) |
| si_dsm/ | Python: block characterisation, model runs, decimation and SNDR, DC tracking, gate-level netlist writer, loop-bench copies, CPU times, plots |
| layout/ | Magic script of the drawn si_integrator1, its plot script and layout fault |
| crossings/ | configuration and script of the crossing runs outside CI, and their results |
| signoff/ | sign-off configuration, copy of the locked limits, pending list |
| doc/ | design review, datasheet, model, layout and crossing notes, notes on design failures |
| tests/ | tests of the Python code, planted faults and recorded inputs (tests/cases) |
