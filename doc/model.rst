Real-number model
=================

The model in model/si_dsm_model.sv is the modulator loop in real numbers, with its currents in
uA. It follows the transistor loop phase by phase. While clk is high (p1) the A pair of each
integrator samples, and as p1 falls the A pairs hold and the comparator latches y from the second
integrator's output copy. While clk is low (p2) the B pairs sample the held A value less the DAC
current. Per clock n, with y = +1 or -1:

- a1[n] = v1[n-1] + x[n] + eA(v1[n-1], x[n]) + nA
- v1[n] = a1[n] - d1(y[n]) y[n] + eB(a1[n], -d1 y[n]) + nB
- v2[n] = v2[n-1] + 0.5 v1[n-1] - d2(y[n]) y[n]
- y[n] = +1 where v2[n-1] exceeds the comparator offset, else -1

eA and eB are the first integrator's errors in its two sampling phases, each a cubic in the
held state s and the phase's input u (both in units of the 6.5 uA full scale). nA and nB are
normal draws of the sampled noise, from a fixed seed. The second integrator is ideal apart from
its DAC, because its errors are shaped by the first integrator's gain. The benches model_harness,
model_sndr_tb and model_dc_tb drive the model with the sequencer's timing: three clocks in
power-down, bias_en, ten gated clocks of int_reset, then the record.

Parameters
----------

The blocks are characterised at the run's corner before the model runs (si_dsm/blocks.py with
the decks in benches/model/), on the netlists that signoff gives, so si_integrator1 is its
extracted layout. model_sndr and model_dc list the same cells and share these runs. The first of
the two to reach a corner simulates the blocks in spec/blocks/, in a folder named by a digest of
the netlist, the corner's header, the block decks and blocks.py, and the other waits for it and
reads its parameter file. A change to any of those inputs gives a new folder.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Taken from
   * - eA, eB (ten terms each)
     - 24 open-loop clocks of si_integrator1 driven as in the modulator, with scripted input
       and DAC data that take the state over +-3.3 FS. Replicas of both memory pairs outside
       the macro read the held currents, and a least-squares fit gives the terms. Powers of u
       in the B phase, where u takes two values, are not resolved and are written as zero.
   * - d1, d2 for each sign of y
     - the DAC currents at the integrators' pins in the same run
   * - comparator offset
     - two sweeps of a test current at the comparator's input, with si_integrator2 in reset
   * - nA, nB
     - .noise of si_integrator1 with the phases held, the differential memory-gate voltage noise
       integrated from 1 Hz to 10 GHz and referred to the input by the low-frequency transfer.
       This is an estimate: ngspice has no periodic noise analysis and its devices are silent in
       transient.

Benches
-------

model_sndr runs the model with a -6 dBFS tone at 2002.4 Hz, 857 cycles in 8192 decimated
samples, after 1024 clocks of settling. si_dsm/spectrum.py decimates the bitstream by 128 with a
sinc^3 filter and takes the SNDR from a Blackman-window FFT over the 9.6 kHz band.

model_dc compares the model's DC transfer with the transistors'. Its transistor run is the
analog core si_dsm_core of top/si_dsm.spice released from power-down with the supply already up,
ten clocks of reset, and then 210 clocks at +40 % of full scale and 211 at -40 %. The sequencer
is left out of that run. While the loop converts, its outputs are static (bias_en high, int_reset
low, the clock gate open) and the bitstream is y retimed, so the run reads y in the middle of p2.
Its kit flip-flops need short time steps around every clock edge, so top takes about 10 CPU
minutes a corner for about 220 clocks, while the core alone takes about 5 for these 431. The top
bench keeps the sequencer on transistors.

Both sides take the corrected mean over 200 clocks: the bit mean plus the first integrator's
change of state over the window, divided by 200. The figure is the larger difference of the two
inputs, in % of full scale. The transistor run is a noiseless transient, so model_dc runs the
model with both noise parameters set to 0, from a copy of the parameter file in its own run
folder. In `signoff sim signoff/si_dsm.toml model_dc --corner tt` before and after that change,
with the same transistor means of +0.39783 and -0.39889, the model's means moved from +0.39722
and -0.39841 to +0.39739 and -0.39824 of the DAC level, and the figure from 0.0606 to
0.0648 %FS.

Results
-------

The figures below come from the CI run on 782b560, the first on the reworked integrator core,
with si_integrator1 extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - sndr_db (model)
     - 60.02
     - 61.26
     - 58.69
   * - model_error_pct (model against transistors)
     - 0.038
     - 0.385
     - 0.167
   * - sampled noise a sampling event, A and B (nA, estimate)
     - 22.9, 24.1
     - 19.7, 21.0
     - 26.7, 27.8
   * - DAC level (uA)
     - 6.497
     - 5.474
     - 7.524
   * - model CPU time of model_sndr (s)
     - 19
     - 19
     - 19

The SNDR row is met at every corner since the integrator core was reworked for noise (note on
the model SNDR); on the first core it read 56.39, 58.02 and 54.89 dB with 36, 30 and 44 nA of
sampled noise. With the noise set to zero the first core's model read 79.9 dB at tt, so the
error surfaces of the drawn integrator cost little. The planted memory-capacitor fault raises
the A phase's noise estimate to 91 to 115 nA, and signoff judges it in CI, where model_sndr
read 48.3 to 49.0 dB with it.
