si_dsm datasheet
================

si_dsm is a fully differential, second-order switched-current delta-sigma modulator for SKY130
at 1.8 V. It converts a differential input current of 6.5 uA full scale into a 1-bit stream at
2.45 MHz, for a 9.6 kHz band at an oversampling ratio of 128, and serves the receive-strength
current of a sub-GHz radio and other auxiliary currents. The loop has two delayed lossless
integrators with a = 0.5, b = 1 and c = 1. Each integrator is built from the low-voltage SI
memory cell of Tan and Eriksson ("A Low-Voltage Switched-Current Delta-Sigma Modulator",
Section III), with grounded-gate amplifiers on the memory drains and a level shifter under each
memory pair. A wake-up sequencer on sky130_fd_sc_hd gates the clock in power-down and raises
ready once the loop has settled.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - iinp, iinn
     - input, current
     - Differential input current. Positive means more current into iinp. Full scale is the DAC
       level of the corner, 6.5 uA differential at tt (Operation), and the input must stay below
       it. Each leg sits near vdd - 0.35 V while it is sampled.
   * - clk
     - input, digital
     - 2.45 MHz bench clock, full swing.
   * - pd
     - input, digital
     - Power-down, active high. Must be high while vdd ramps.
   * - bitstream
     - output, digital
     - 1-bit stream, retimed on the rising edge of clk, low until ready.
   * - ready
     - output, digital
     - High once the modulator has settled after power-down release.
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V.

Operation
---------

While the macro converts, the phase generator derives the non-overlapping sampling phases p1
and p2 and the lagging steering phases p1d and p2d from the gated clock. The comparator latches
as p1 falls, both DACs steer on p2d, and the bitstream flop takes the decision on the next
rising edge of clk. A bit of 1 means the second integrator's state was positive when the
comparator latched. The mean of the bitstream, as +1 and -1, tracks the input in units of the
DAC level, and the first integrator's end-state change corrects the mean of a short record.

While pd is high the sequencer holds its clock gate closed, bias_ref is off and every current
source is cut at its gate, so the macro draws only leakage with the clock running. pd must be
high while vdd ramps, because nothing else sets the sequencer's state at power-up.

When pd falls, a two-stage synchroniser releases the bias on a rising clock edge and opens the
clock gate. The integrators and the comparator are held in reset for the first 10 gated clocks
while the phases run, and ready rises after 32 more. The bitstream is held low until then. pd
raised again in the middle of the count returns everything to the power-down state at once.

The DAC level follows the untrimmed reference, 6.50 uA at tt, 5.47 uA at ss and 7.52 uA at ff
(schematic, block runs of the model benches in the CI run on 782b560), so the bitstream mean of
a given input current differs by corner. The input range follows it too, and the input must
stay below the DAC level of the corner (5.47 uA at ss), because the loop overloads above it.

Conditions
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply
     - 1.62 V to 1.98 V
   * - Temperature
     - -40 C to 85 C
   * - Clock
     - 2.45 MHz, 1 ns edges
   * - Input source
     - each leg 1 MOhm in parallel with 2 pF or a higher impedance
   * - Output load
     - one sky130_fd_sc_hd__buf_2 input on each output

The corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff
(1.98 V, 85 C, resistors and capacitors low).

Characteristics
---------------

Every figure comes from the CI run of `.ci/run` on commit 782b560 named in the README, the first
on the reworked integrator core. In the Source column, "extracted" means that
si_integrator1 is its extracted layout and the other blocks are schematics with junction areas
and estimated wire loads. "Model" figures come from the real-number model, whose parameters are
simulated at the same corner on the extracted block. "Logic" figures come from Icarus or from
the stock OpenROAD flow.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Source
     - tt
     - ss
     - ff
   * - SNDR at -6 dBFS, 2 kHz (dB)
     - at least 56, stretch 62
     - model
     - 60.02
     - 61.26
     - 58.69
   * - Model DC transfer against transistors (%FS)
     - at most 1
     - model, extracted
     - 0.038
     - 0.385
     - 0.167
   * - DC tracking error at +-40 % FS (%FS)
     - at most 2 at tt, 15 elsewhere
     - extracted
     - 0.107
     - 7.30
     - 5.95
   * - Clocks with a bit unlike the steered decision
     - 0
     - extracted
     - 0
     - 0
     - 0
   * - Power-down release to ready (us)
     - at most 20
     - extracted
     - 17.76
     - 17.76
     - 17.76
   * - Power-down current, clock running, first 6 us after the supply ramp (uA)
     - at most 1 at ff
     - extracted
     - \-
     - \-
     - 0.294
   * - Supply current while converting (mA)
     - at most 0.8 at tt
     - extracted
     - 0.465
     - \-
     - \-
   * - Integrator transfer error (%)
     - at most 1
     - extracted
     - 0.387
     - 0.741
     - 0.413
   * - Output shift after a 100 mV supply step, 8 samples (%FS)
     - at most 0.5 at ss and ff
     - extracted
     - \-
     - 0.707 to 0.828 (missed)
     - 0.584 to 0.706 (missed)
   * - Grounded-gate loop phase margin (deg)
     - at least 45
     - schematic
     - 66.3
     - 68.3
     - 64.2
   * - Common-mode loop phase margin (deg)
     - at least 45, stretch 60
     - schematic
     - 86.9
     - 86.3
     - 86.0
   * - Reference start-up (us)
     - at most 4
     - schematic
     - 0.404
     - 0.507
     - 0.352
   * - Sequencer bench failures, reset test unknown outputs
     - 0
     - logic
     - 0, 0
     - \-
     - \-
   * - Sequencer routing violations
     - 0
     - logic
     - 0
     - \-
     - \-
   * - Sequencer setup and hold slack, 5 % derate (ns)
     - at least 0
     - logic
     - \-
     - slow: 19.06, 0.638
     - fast: 19.69, 0.154

The power-down current is the average of the top bench from 1.8 to 5.9 us after the end of its
2 us supply ramp. Power-down leaves internal nodes floating, and they are still charging then, so
the current keeps rising after that window and a long power-down draws more. None of the
project's runs gives the settled figure.

The sequencer's slack comes from the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
Liberty corners of sky130_fd_sc_hd, which the flow script times itself.

One row is not met. The supply step misses at ss and ff on every sample, more than on the
first core (note on the integrator's supply step). The sampled noise of the first integrator is
22.9, 19.7 and 26.7 nA a sampling event on phase A at tt, ss and ff, an estimate from .noise and
not a periodic noise analysis. The first integrator's transfer error over mismatch, 1.50 to
3.17 % over 8 samples at tt, is not a row of CI, and the model's SNDR at ff over 8 mismatch
samples read 58.53 to 58.95 dB.

Curves
------

.. image:: plots/model_spectrum_tt.png
   :width: 70%

Spectrum of the model's bitstream at tt with the -6 dBFS tone.

.. image:: plots/dc_transfer_tt.png
   :width: 70%

DC transfer of the model at tt over +-0.9 FS, with the two transistor points of model_dc.

.. image:: plots/wakeup_tt.png
   :width: 70%

Release from power-down in the top run at tt: the first integrator's state, ready and the
bitstream.

.. image:: plots/supply_step.png
   :width: 70%

Output shift of the 100 mV supply-step bench at each clock, on the 8 mismatch samples at ss and
ff with the extracted si_integrator1. Six samples at ss cross the limit.

.. image:: plots/si_integrator1_layout.png
   :width: 60%

Layout of si_integrator1.

The plots are drawn by `make plots` (si_dsm/plots.py and si_dsm/model_plots.py) from the run
folders of the CI run of `.ci/run` on commit 782b560, and the layout by layout/plot_layout.py.
