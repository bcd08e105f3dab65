Model: SNDR at ff below 56 dB from the sampled noise
=====================================================

Symptom
   The first model_sndr runs read 56.39 dB at tt, 58.02 dB at ss and 54.89 dB at ff, so the
   sndr row misses at ff. The noise budget of the plan gives about 61 dB, and the model reads
   61.07 dB with its 21 nA a sampling event.

Cause
   The sampled noise, not the integrator's error, sets the figure. With the noise set to zero
   in the tt parameter file, the model reads 79.9 dB. The .noise estimate of si_integrator1
   (extracted) gives 36, 30 and 44 nA rms a sampling event at tt, ss and ff. At tt the
   differential memory-gate noise is 134 uV rms against 45 uV for kT/C of the 4 pF memory
   capacitors alone, so the excess factor is about 9 in power, twice the 4.5 of the budget.
   Almost all of it lies between 1 and 100 MHz, inside the loop bandwidth of the sampling pair.
   Below 100 kHz there is 26 uV, about 4 % of the power, so counting flicker noise as white
   per sample moves nothing.

   The DAC level does not enter. At ff it is 7.52 uA and the tone is 1.3 dB further below it,
   but the noise is the same fraction lower in the same units: the ff parameter file with both
   DACs set to 6.5 uA reads 54.89 dB as well.

Where the noise comes from
   A .noise run of the noise deck at tt with the schematic of si_integrator1, with the
   contribution of each device printed, splits the gate noise of pair A sampling as follows.
   Pair B sampling splits the same way, and so does ff.

   .. list-table::
      :header-rows: 1

      * - Devices
        - Share of the noise power
        - Current and gm
      * - GGA sinks MSP, MSN
        - 36.6 %
        - 18.5 uA, 254 uA/V
      * - T_P, MPP and MPN
        - 19.8 %
        - 67 uA, 616 uA/V
      * - Held pair B
        - 17.0 %
        - 18.5 uA, 270 uA/V
      * - Sampling pair A
        - 17.0 %
        - 18.5 uA, 270 uA/V
      * - CMFB sinks MNP, MNN
        - 5.6 %
        - 9.8 uA, 56 uA/V
      * - GGA, MGP and MGN
        - 3.4 %
        - 18.5 uA, 209 uA/V

   The density is flat at 33 nV per root Hz up to about 10 MHz and falls off above it, with no
   peak, so the loop is not ringing. The memory transistors run in moderate inversion (Vdsat
   113 mV), so their gm is 270 uA/V against the 200 uA/V of the noise budget. The sampled
   current noise goes as the memory's gm times the sum of the gm on the drain node, over C_mem.

Attempts
   1. We scaled the four memory capacitors from 44 by 44 um to 62 by 62 um (about 8 pF) in
      copies of the extracted netlists of the tt and ff runs, and characterised them again with
      si_dsm.blocks. The noise fell to 27 nA at tt, and the model read 58.5 dB at tt and
      57.5 dB at ff.
   2. We drew the 8 pF in the same footprint, with an upper MIM (cap_mim_m3_2) stacked on each
      lower one. The gate is the shared metal4 plate between vss on metal3 and metal5. DRC,
      LVS and extraction passed, and the noise fell from 37.6 to 26.8 nA at tt. But
      integrator_error read 0.918 to 4.119 % extracted (signoff run of si_integrator1) and
      0.712 to 3.854 % on the schematic, the worst at ss. The error grows with the state. At a
      state of 3 FS one memory transistor of the pair carries about 8.5 uA, its gm is about
      half, and with twice the capacitance it no longer settles within the phase.
   3. With the 8 pF and an nfet_01v8_lvt half (W/L 3/0.15, half-size dummy) beside each
      sampling switch, the schematic read 0.766 to 4.003 %. The switches are not what limits
      settling at ss.
   4. Halving the GGA sinks (three units, 9.3 uA) and taking T_P from 20 to 17 units to keep
      the CMFB current lowered the noise by 0.85 dB at tt, while the transfer error at ss stayed
      at 0.671 % (schematic). That alone does not reach 56 dB at ff.

   None of these is adopted. The committed design still has 4 pF.

What would meet the row
   A memory pair in strong inversion trades gm for capacitance without losing settling on the
   low-current side. We tried the memory transistors at W/L 2.5/2 in two units, the output copy
   at one unit, 36 by 36 um MIMs (about 2.6 pF), together with the change of the fourth attempt.
   That gave 29.0 nA at tt against 37.6 nA, and 0.691 % at ss (schematic). The memory gates
   rise by about 130 mV, though, and the GGA between the drain node and the gate loses the same
   amount. In an .op at ff, 1.62 V, 85 C, T_G ends 39 mV inside triode. Moving the GGA gate
   diode to five units gave T_G back 52 mV there but left T_P 73 to 83 mV. The transfer error
   was then 1.263 % at ss and 3.681 % at ff, 1.62 V, 85 C, so that was not kept either.

Fix
   We reworked the core for noise and headroom together, in three steps, each run on hand-edited
   copies of the schematic netlist through the noise deck with every device's contribution
   printed, an .op at zero and +-3.3 FS, and the integrator bench deck.

   .. list-table::
      :header-rows: 1

      * - Step
        - GGA sinks
        - T_P
        - Memory pairs
        - CMFB sinks
        - T_G
        - Noise, tt / ff
      * - First design
        - 36.5 %
        - 19.8 %
        - 34.1 %
        - 5.6 %
        - 3.5 %
        - 37.6 / 45.3 nA
      * - 1: GGA and CMFB sinks at gm/Id near 4.5, X from one flavour
        - 15.0 %
        - 27.3 %
        - 49.3 %
        - 2.6 %
        - 5.0 %
        - 30.8 / 36.8 nA
      * - 2 and 3: memory at Vov 0.2 V, T_P regular PMOS, T_G at L 2
        - 10.8 %
        - 32.9 %
        - 44.9 %
        - 6.7 %
        - 4.2 %
        - 24.0 / 28.1 nA

   The shares are of the gate noise of pair A sampling at tt, and the noise is pair A's, all on
   the schematic. Step 1 moved the GGA
   sinks to W/L 1/6 on their own reference diode (12.3 uA at gm/Id 4.4) and made T_L of the
   T_N flavour, which brought X from 0.35 to 0.25 V at ff, 1.62 V, 85 C and gave T_G about
   130 mV back there. Step 2 put the memory at W/L 3/2 in two units (Vov 0.2 V, 164 uA/V at
   18.8 uA). On 4.1 pF that read 21.5 nA at tt, but the integrator bench read 1.80 % at tt and
   3.08 % at ss, because the strong-inversion gate swing meets the drain-node conductance of
   T_P through the GGA's finite gain (the T_P conductance note). Step 3 made T_P and its copies
   regular PMOS at L 3 and T_G L 2, which took the bench to 0.16 to 0.54 % at tt, ss, ff and
   ff, 1.62 V, 85 C. The CMFB then needed more current on p2 and the replica branch four units
   (notes on the CMFB phase current and on vbp's slew). Degenerating T_P
   with the poly resistor was not needed for 30 nA, and at ff, 1.62 V, 85 C there is no room
   left for its drop.

   The extracted block now reads 22.9 / 24.1 nA at tt, 19.7 / 21.0 nA at ss and
   26.7 / 27.8 nA at ff (phase A / B), and the model reads 60.02, 61.26 and 58.69 dB, in the CI
   run on 782b560. At ff, 1.62 V, 85 C it reads 26.4 / 27.7 nA and 58.78 dB (signoff sim
   crossings/si_dsm.toml model_sndr --corner ff_low on 782b560, outside CI). Over 8
   mismatch samples of the drawn block at ff the model read 58.53 to 58.95 dB with 25.7 to
   27.3 nA on phase A, with si_integrator2's level shifters still at four fingers.

   The 62 dB stretch needs about 18.5 nA. The best figure here is 19.7 nA at ss and 27.6 nA at
   ff. T_P and the memory pairs now carry three quarters of the noise power, and both would
   need more overdrive than the 1.62 V stack has at ff, 85 C, so the rework stops here.

Run
   `signoff sim signoff/si_dsm.toml model_sndr --corner tt` (ss, ff), and
   `python3 -m si_dsm.model_sndr --parameters FILE` on the edited parameter files. The noise
   split and the later attempts ran benches/model/noise.sp and the integrator bench deck of
   `signoff sim ... integrator --schematic` on hand-edited copies of the netlist. The copies
   and their logs are not kept. The extracted figures of the second attempt come from
   `signoff run signoff/si_integrator1.toml` with the stacked capacitors drawn.
