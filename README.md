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

All figures below come from the schematics with junction areas and estimated wire loads. No
block is drawn yet. Each is from `signoff run signoff/si_dsm.toml` of this landing as CI runs it,
where a row lists samples the range over its 8 mismatch samples. "Pending" rows stand in
signoff/pending with their reason.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| dc_tracking_typical | at most 2 %FS | 3.07 |  |  | pending, missed |
| dc_tracking | at most 15 %FS | 3.07 | 7.18 | 5.42 | met |
| wakeup | at most 20 us | 17.8 | 17.8 | 17.8 | met |
| powerdown_current | at most 1 uA |  |  | 0.498 | met |
| supply_current | at most 0.8 mA | 0.476 |  |  | met |
| integrator_error | at most 1 % | 0.377 | 0.713 | 0.299 | met |
| supply_step | at most 0.5 %FS |  | 0.465 to 1.64 | 0.327 to 0.51 | pending, missed |
| gga_phase_margin | at least 45 deg | 64.8 | 66.9 | 62.1 | met |
| cmfb_phase_margin | at least 45 deg | 88 | 92.1 | 85.2 | met |
| reference_startup | at most 4 us | 0.404 | 0.507 | 0.352 | met |

The typical tracking row is missed in this run and stands in signoff/pending. With the top
bench at ngspice's default truncation tolerance the same cells gave 0.09 %FS at tt, but the
sequencer's flip-flops then miscount at ff, and the cause of the difference is not found yet.

The SNDR, model agreement and sequencer rows have no bench yet (the real-number model, the
sequencer's self-checking bench, reset test and OpenROAD flow are not built), so they stand in
signoff/pending. The first integrator is not drawn, so the integrator and supply-step rows, which
the specification holds on an extracted layout, are judged on the schematic for now.

![Top run at tt: first integrator state and bitstream mean](doc/plots/top_tracking_tt.png)

The plot is made by `python3 -m si_dsm.plots SAMPLES doc/plots/top_tracking_tt.png` from the
samples that the top bench writes at tt (top_tran.txt in its run folder).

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

The top bench simulates about 470 clocks of the whole circuit, with about 780 transistors, of
which some 450 sit in the sequencer's standard cells. In the CI run of this landing it took
about 33 CPU minutes at tt, 34 at ss and 33 at ff, against the plan's 15. The whole CI
run took 34 minutes of wall time and 139 CPU minutes on 8 cores, over the 30 minutes
that CI aims at, because the three top runs alone take that long.

Plain ngspice runs of 30 us put about 30 % of the top run's time in clock_phases and about 15 %
in the sequencer, the rest in the analog blocks. Every clock has some twenty sharp edges (phases,
comparator latch, flip-flops), each of which pulls the time step down to tens of picoseconds,
and each step evaluates every device. These would bring it down:

- a phase generator with fewer RC delay stages, or delays that do not need fine steps;
- the default truncation tolerance, once the sequencer's miscount at ff under it is understood
  (trtol = 3 adds about half again to the time of the sequencer and phase generator);
- the two DC inputs as two runs, each from its own wake-up, which halves the wall time of CI
  but not its CPU time.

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
