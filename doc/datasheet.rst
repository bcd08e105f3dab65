si_dsm datasheet
================

si_dsm is a fully differential, second-order switched-current delta-sigma modulator for SKY130
at 1.8 V. It converts a differential input current of 6.5 uA full scale into a 1-bit stream at
2.45 MHz, for a 9.6 kHz band at an oversampling ratio of 128. The loop has two delayed lossless
integrators with a = 0.5, b = 1 and c = 1. Each integrator is built from the low-voltage SI memory
cell of Tan and Eriksson, with grounded-gate amplifiers on the memory drains and a level shifter
under each memory pair.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - iinp, iinn
     - input, current
     - Differential input current. Positive means more current into iinp. Full scale is 6.5 uA
       differential. Each leg sits near vdd - 0.35 V while it is sampled.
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

While pd is high the sequencer holds its clock gate closed, bias_ref is off and every current
source is cut at its gate, so the macro draws only leakage with the clock running. pd must be high
while vdd ramps, because nothing else sets the sequencer's state at power-up.

When pd falls, a two-stage synchroniser releases the bias on a rising clock edge and opens the
clock gate. The integrators and the comparator are held in reset for the first 10 gated clocks
while the phases run, and ready rises after 32 more. The bitstream is held low until then.

A bit of 1 means the second integrator's state was positive when the comparator latched on the
fall of p1. The mean of the bitstream, as +1 and -1, tracks the input over 6.5 uA. The first
integrator's end-state change corrects the mean of a short record.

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

Characteristics
---------------

The figures are from the signoff runs named in the README, on the schematics with estimated
wire loads. No layout has been drawn or extracted yet.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Specification
     - tt
     - ss
     - ff
   * - DC tracking error at +-40 % FS (%FS)
     - at most 2 at tt, 15 elsewhere
     - 3.07
     - 7.18
     - 5.42
   * - Power-down release to ready (us)
     - at most 20
     - 17.8
     - 17.8
     - 17.8
   * - Power-down current, clock running (uA)
     - at most 1 at ff
     - -
     - -
     - 0.498
   * - Supply current while converting (mA)
     - at most 0.8 at tt
     - 0.476
     - -
     - -
   * - Integrator transfer error (%)
     - at most 1
     - 0.377
     - 0.713
     - 0.299
   * - Output shift after a 100 mV supply step (%FS)
     - at most 0.5 at ss and ff, 8 samples
     - -
     - 0.465 to 1.64
     - 0.327 to 0.51
   * - Grounded-gate loop phase margin (deg)
     - at least 45
     - 64.8
     - 66.9
     - 62.1
   * - Common-mode loop phase margin (deg)
     - at least 45, stretch 60
     - 88
     - 92.1
     - 85.2
   * - Reference start-up (us)
     - at most 4
     - 0.404
     - 0.507
     - 0.352

Not measured yet: SNDR (the real-number model is not built), noise, and every figure on an
extracted layout. The supply-step figure misses its limit at ss and ff, and the tracking error
at tt misses its 2 %FS limit in this run.
