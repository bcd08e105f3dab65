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
| si_integrator1 | xschem | lossless SI integrator, output copy 0.5 |
| si_integrator2 | xschem | same core, output copy 1 |
| current_dac | xschem | cascoded 1-bit DAC, +-6.5 uA differential, steered on p2d (two instances) |
| comparator | xschem | current quantizer with latch and retiming |
| clock_phases | xschem | non-overlapping p1 p2 and lagging, overlapping p1d p2d with bars |
| wake_sequencer | SystemVerilog, sky130_fd_sc_hd | clock gate, bias release, reset, 32-clock count, ready |
| si_dsm | SPICE | top level, top/si_dsm.spice |

Results
-------

RESULTS_TABLE

Set-up
------

The project needs `signoff`, the sign-off command of this workplace, with xschem, Yosys,
ngspice and the SKY130 kit under $PDK_ROOT. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure stands in signoff/pending.

Two commands do the whole set-up on a fresh machine:

```
make top      # builds the netlists and the sequencer, then runs the top bench at tt
make check    # builds everything, runs the tests and the whole signoff run
```

`make check` is what CI runs (.ci/run). It installs the Python packages it uses (numpy, scipy,
matplotlib, pytest) and prints signoff/pending after the verdict.

CPU time
--------

CPU_TIME

Layout of the repository
------------------------

| Path | Contents |
|---|---|
| xschem/ | leaf cells, schematics and symbols |
| top/si_dsm.spice | top level |
| rtl/ | wake-up sequencer and its synthesis script |
| benches/ | ngspice decks run by signoff |
| si_dsm/ | Python: gate-level netlist writer, DC tracking measurement |
| signoff/ | sign-off configuration, copy of the locked limits, pending list |
| doc/ | design review, datasheet, notes on design failures |
| tests/ | tests of the Python code |
