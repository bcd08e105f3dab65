si_dsm
======

si_dsm is a hard macro for SKY130 at 1.8 V: a fully differential, second-order switched-current
delta-sigma modulator that digitises the receive-strength current of a sub-GHz radio and other
auxiliary currents. It takes a differential input current of 6.5 uA full scale through a real
source impedance, runs from a 2.45 MHz clock at an oversampling ratio of 128 for a 9.6 kHz band,
and gives a 1-bit stream with a ready flag. A power-down pin stops it and leaves only leakage.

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
of `.ci/run` on commit 3a34605 (CPU time, below). Against the run on 07c3a50 only the model
agreement and tracking rows moved, because model_dc's model now runs without noise, as its
transistor run does, and top's tracking windows hold 64 clocks.
"Pending" rows stand in signoff/pending with their reason.

| Row | Limit | Source | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| sndr | at least 56 dB | model | 56.39 | 58.02 | 54.89 | pending, missed at ff |
| sndr_stretch | at least 62 dB | model | 56.39 | 58.02 | 54.89 | stretch, missed |
| model_agreement | at most 1 %FS | model, extracted | 0.065 | 0.173 | 0.200 | met |
| dc_tracking_typical | at most 2 %FS | extracted | 0.234 |  |  | met |
| dc_tracking | at most 15 %FS | extracted | 0.234 | 7.10 | 5.53 | met |
| bit_steering (own row) | 0 clocks | extracted | 0 | 0 | 0 | met |
| decision_complementary (own row) | 0 clocks | extracted | 0 | 0 | 0 | met |
| wakeup | at most 20 us | extracted | 17.76 | 17.76 | 17.76 | met |
| powerdown_current | at most 1 uA | extracted |  |  | 0.664 | met |
| supply_current | at most 0.8 mA | extracted | 0.481 |  |  | met |
| integrator_error | at most 1 % | extracted | 0.548 | 0.773 | 0.546 | met |
| supply_step (8 samples) | at most 0.5 %FS | extracted |  | 0.480 to 0.713 | 0.343 to 0.481 | pending, 6 of 8 missed at ss |
| gga_phase_margin | at least 45 deg | schematic | 64.0 | 66.0 | 61.2 | met |
| cmfb_phase_margin | at least 45 deg | schematic | 86.1 | 91.0 | 83.5 | met |
| reference_startup | at most 4 us | schematic | 0.404 | 0.507 | 0.352 | met |
| sequencer_bench | 0 failures | logic | 0 |  |  | met |
| sequencer_reset | 0 unknown outputs | logic | 0 |  |  | met |
| sequencer_route | 0 violations | logic | 0 |  |  | met |
| sequencer setup and hold slack, slow | at least 0 ns | logic | 19.06, 0.638 |  |  | met |
| sequencer setup and hold slack, fast | at least 0 ns | logic | 19.69, 0.154 |  |  | met |

"Extracted" means that si_integrator1 is its extracted layout in the bench. The sequencer's
figures sit in the tt column because the bench and reset test have no process corner and the
flow script times its own slow and fast Liberty corners. Three planted faults are caught in CI:
the level shifter removed (integrator_error), the capacitor-plate via left out (LVS of
si_integrator1) and a sequencer that counts 31 clocks (sequencer_bench). The fourth, a memory
capacitor left out, took model_sndr at tt from 56.39 to 41.35 dB in a patched copy run by hand,
but signoff cannot judge it while sndr misses at ff, so it stands in the pending list.

The model (doc/model.rst) takes the first integrator's error in each sampling phase over
+-3.3 FS, the DAC currents, the comparator offset and an estimate of the sampled noise from
block simulations at the run's corner. Its SNDR misses at ff because that noise is about twice
its budget (note on the model SNDR), and without noise it reads 79.9 dB at tt.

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
The tracking windows hold 64 clocks. At tt they read 0.2337 and 0.1482 %FS in CI, against
0.2354 and 0.1525 %FS over the 200-clock windows that the bench held in the CI run on 07c3a50
(note on top's time-step settings), all with si_integrator1 extracted. `make crossings` also runs top at ff, 1.62 V, 85 C and at ss, 1.98 V,
-40 C, where no clock disagrees either.

The drawn first integrator passes DRC, LVS and extraction (62,000 um2, 3.4 pF of wiring) in
signoff/si_integrator1.toml, whose bench drives and loads it with the other blocks' schematics,
and signoff/si_dsm.toml gives it its layout. Its memory gates are shielded, and the switch row
faces neighbours with the same net (doc/layout.rst). Over 8 mismatch samples at tt it reads 0.76
to 3.27 % transfer error (`make integrator-offset`, outside CI), which stands in the pending
list.

The crossing runs (`make crossings`, doc/crossings.rst) on the extracted block met every row
except integrator_error at ff, 1.62 V, 85 C, which read 1.278 % against 1 % and stands in the
pending list.

![Top run at tt: first integrator state and bitstream mean](doc/plots/top_tracking_tt.png)

![Model spectrum at tt](doc/plots/model_spectrum_tt.png)

![Layout of si_integrator1](doc/plots/si_integrator1_layout.png)

`make plots` draws these and the other plots of the datasheet from the run folders of the last
`make check` (build/signoff/si_dsm/spec), with si_dsm/plots.py and si_dsm/model_plots.py. The
committed plots were drawn from the run folders of the CI run on 3a34605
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
It runs one bench on each core. The CI run of `.ci/run` on commit 3a34605, in a fresh clone with
an empty HOME on a machine with 8 cores and nothing else running, took 22.8 minutes of wall time
and 132.5 CPU minutes by /usr/bin/time, and its benches took the times below.

| Bench | Runs | CPU minutes | Longest run, minutes |
|---|---|---|---|
| supply_step | 16 (8 samples at ss and ff) | 60.9 | 4.1 |
| top | 3 | 23.6 | 8.2 |
| model_dc, with the block runs of both model benches | 3 | 20.6 | 7.0 |
| model_sndr | 3 | 1.0 | 0.3 |
| integrator (extracted si_integrator1) | 3 | 4.6 | 1.6 |
| integrator, signoff/si_integrator1.toml | 3 | 5.1 | 1.7 |
| logic_flow | 1 | 1.4 | 1.4 |
| loops | 3 | 0.7 | 0.3 |
| reference | 3 | 0.6 | 0.2 |
| logic_bench, logic_reset | 1 each | under 0.1 | |

The two model benches share their block runs at each corner (doc/model.rst), and the table
counts them with the bench that ran them first, which was model_dc at every corner of this run.
The rest of the 132.5 minutes is the planted faults (4.7 minutes of wall time) and the builds.
The run on 07c3a50 took 222 CPU minutes and 64 minutes of wall time, with four benches at once,
200-clock tracking windows in top and a block characterisation in each model bench. The new
figure is 12 % under the 150 CPU minutes that CI may take. CPU figures have moved by about a
third between machines and runs before, so a slower machine may come closer to that limit.

The run ended in SIGNOFF PASS for si_integrator1 and SIGNOFF OPEN for si_dsm, where everything
that fails stands in the pending list. One of those items is the memory-capacitor fault, which
signoff cannot judge while the sndr row misses at ff without it.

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
